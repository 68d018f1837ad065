// Scan and fold controller of the KOTIS thermal trip monitor.

module kotis_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [1:0]  cal,
    input  logic [6:0]  trim,
    input  logic [3:0]  fold_trim,
    input  logic        decision,
    output logic        pwr_en,
    output logic        fold,
    output logic [15:0] row,
    output logic [15:0] col,
    output logic        strobe,
    output logic [5:0]  flag,
    output logic        valid,
    output logic        hot
);

    // TAP BASE ADDRESSES
    // Ladder tap at trim 64 and fold_trim 0; tap 0 is 0.420 V, one step is 2.0 mV.
    // Values from tools/base_addresses.py on the sensor bench at tt.
    localparam logic [7:0] BASE_CAL_HIGH = 8'd102;  // 95 C, fold released
    localparam logic [7:0] BASE_CAL_LOW  = 8'd52;   // 95 C, fold asserted
    localparam logic [7:0] BASE_90C      = 8'd109;
    localparam logic [7:0] BASE_100C     = 8'd94;
    localparam logic [7:0] BASE_110C     = 8'd78;
    localparam logic [7:0] BASE_60C      = 8'd110;
    localparam logic [7:0] BASE_70C      = 8'd93;
    localparam logic [7:0] BASE_80C      = 8'd76;

    // SCAN SEQUENCE
    // Slots 0 to 2 run the high segment (fold released), slots 3 to 5 the low one.
    localparam logic [2:0] SLOT_90C  = 3'd0;
    localparam logic [2:0] SLOT_100C = 3'd1;
    localparam logic [2:0] SLOT_110C = 3'd2;
    localparam logic [2:0] SLOT_60C  = 3'd3;
    localparam logic [2:0] SLOT_70C  = 3'd4;
    localparam logic [2:0] SLOT_80C  = 3'd5;
    localparam logic [2:0] LATCH     = 3'd6;
    localparam logic [2:0] SETUP     = 3'd7;

    localparam logic [2:0] SETUP_LAST = 3'd7;  // 8 cycles of setup
    localparam logic [2:0] FOLD_LAST  = 3'd6;  // 7 cycles where the fold moves
    localparam logic [2:0] SLOT_LAST  = 3'd4;  // 5 cycles in the other slots

    logic       active;   // scan running, analog blocks powered
    logic [2:0] stage;
    logic [2:0] count;    // cycles left in the stage after this one

    logic [2:0] stage_next;
    logic [2:0] count_next;
    logic [2:0] load_slot;
    logic       slot_start;
    logic       strobe_next;
    logic       flag_load;

    logic       calibrating;
    logic       cal_high;
    logic       cal_low;
    logic [7:0] tap;
    logic       fold_held;
    logic [5:0] result;
    logic       slot_clk;
    logic       flag_clk;

    // NEXT STAGE
    always_comb begin
        stage_next = stage;
        count_next = count - 3'd1;
        slot_start = 1'b0;

        if (!en) begin
            stage_next = SETUP;
            count_next = SETUP_LAST;
        end else if (!active) begin
            stage_next = SETUP;
            count_next = SETUP_LAST;
            slot_start = 1'b1;
        end else if (count == 3'd0) begin
            case (stage)
                SLOT_80C:      stage_next = LATCH;
                LATCH, SETUP:  stage_next = SLOT_90C;
                default:       stage_next = stage + 3'd1;
            endcase

            case (stage_next)
                SLOT_90C, SLOT_60C: count_next = FOLD_LAST;
                LATCH:              count_next = 3'd0;
                default:            count_next = SLOT_LAST;
            endcase

            slot_start = (stage_next != LATCH);
        end
    end

    assign load_slot   = (stage_next == SETUP) ? SLOT_90C : stage_next;
    assign strobe_next = (stage_next < LATCH) && (count_next == 3'd0);
    assign flag_load   = en && active && (stage == SLOT_80C) && (count == 3'd0) && !calibrating;

    // FREE-RUNNING REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            stage  <= SETUP;
            count  <= SETUP_LAST;
            valid  <= 1'b0;
        end else begin
            active <= en;
            stage  <= stage_next;
            count  <= count_next;
            valid  <= en && (valid || flag_load);
        end
    end

    // TAP ARITHMETIC
    logic [7:0]        base;
    logic              low_segment;
    logic signed [9:0] tap_sum;
    logic [7:0]        tap_next;

    assign cal_high = (cal == 2'b01);
    assign cal_low  = (cal == 2'b10);

    always_comb begin
        if (cal_high) begin
            base        = BASE_CAL_HIGH;
            low_segment = 1'b0;
        end else if (cal_low) begin
            base        = BASE_CAL_LOW;
            low_segment = 1'b1;
        end else begin
            case (load_slot)
                SLOT_90C:  base = BASE_90C;
                SLOT_100C: base = BASE_100C;
                SLOT_110C: base = BASE_110C;
                SLOT_60C:  base = BASE_60C;
                SLOT_70C:  base = BASE_70C;
                default:   base = BASE_80C;
            endcase
            low_segment = (load_slot >= SLOT_60C);
        end
    end

    assign tap_sum = $signed({2'b00, base}) + $signed({3'b000, trim}) - 10'sd64
                   + (low_segment ? $signed({{6{fold_trim[3]}}, fold_trim}) : 10'sd0);

    assign tap_next = (tap_sum < 0)          ? 8'd0
                    : (tap_sum > 10'sd255)   ? 8'd255
                    : tap_sum[7:0];

    // ONCE-PER-SLOT REGISTERS
    // A scan that ran any slot in calibration leaves the flags alone.
    sg13g2_lgcp_1 slot_gate (.GCLK(slot_clk), .GATE(slot_start), .CLK(clk));

    always_ff @(posedge slot_clk or negedge rst_n) begin
        if (!rst_n) begin
            tap         <= 8'd0;
            fold_held   <= 1'b0;
            calibrating <= 1'b0;
        end else begin
            tap         <= tap_next;
            fold_held   <= low_segment;
            calibrating <= (cal_high || cal_low) || (calibrating && load_slot != SLOT_90C);
        end
    end

    // STROBE AND DECISION
    // The decision is taken on the falling edge that ends the strobe, so no edge both fires
    // the comparator and samples it; the stage is still that of the strobed slot then.
    sg13g2_lgcp_1 strobe_gate (.GCLK(strobe), .GATE(strobe_next), .CLK(clk));

    always_ff @(negedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            result <= 6'd0;
            hot    <= 1'b0;
        end else begin
            hot <= decision;
            case (stage)
                SLOT_60C:  result[0] <= decision;
                SLOT_70C:  result[1] <= decision;
                SLOT_80C:  result[2] <= decision;
                SLOT_90C:  result[3] <= decision;
                SLOT_100C: result[4] <= decision;
                SLOT_110C: result[5] <= decision;
                default:   ;
            endcase
        end
    end

    // FLAGS
    sg13g2_lgcp_1 flag_gate (.GCLK(flag_clk), .GATE(flag_load), .CLK(clk));

    always_ff @(posedge flag_clk or negedge rst_n) begin
        if (!rst_n)
            flag <= 6'd0;
        else
            flag <= result;
    end

    // OUTPUTS
    assign pwr_en = active;
    assign fold   = active && fold_held;

    assign row = active ? (16'd1 << tap[7:4]) : 16'd0;
    assign col = active ? (16'd1 << tap[3:0]) : 16'd0;

endmodule

`ifndef SYNTHESIS
// Kit clock gate for simulation: the latch is transparent while CLK is low.
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);
    logic enable;

    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK && enable;
endmodule
`endif
