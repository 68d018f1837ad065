`timescale 1ns/1ps

module tap_table_bench;

    localparam int SLOTS       = 6;
    localparam int TRACE_SCANS = SLOTS + 1;

    // The trace runs for a fixed number of cycles. These are upper bounds, and the parser reads the controller's
    // own timing from the trace.
    localparam int SETUP_CYCLES = 40;
    localparam int SCAN_CYCLES  = 50;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic [1:0]  cal = 2'b00;
    logic [6:0]  trim = 7'd64;
    logic [3:0]  fold_trim = 4'd0;
    logic        decision = 1'b0;
    logic        pwr_en, fold, strobe, valid, hot;
    logic [15:0] row, col;
    logic [5:0]  flag;

    kotis_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .cal(cal), .trim(trim), .fold_trim(fold_trim),
        .decision(decision), .pwr_en(pwr_en), .fold(fold), .row(row), .col(col),
        .strobe(strobe), .flag(flag), .valid(valid), .hot(hot)
    );

    always #5 clk = ~clk;

    integer cycle = 0;
    integer strobes = 0;
    integer mode = 0;
    integer trim_code = 0;
    integer fold_code = 0;
    logic   tracing = 1'b1;

    // DECISIONS
    // Scan j of the trace holds decision high in slot j alone, so the flags after it name that slot's threshold.
    always @(posedge strobe) begin
        decision = tracing && (strobes % SLOTS == strobes / SLOTS);
        if (!tracing)
            $display("S %0d %0d %0d %0d %b %b %b", mode, trim_code, fold_code, strobes % SLOTS, row, col, fold);
        strobes = strobes + 1;
    end

    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;

        // TRACE
        // en rises just after rising edge 0, and cycle k runs from edge k to edge k + 1. Strobe and pwr_en are
        // read in the high phase, the selects and outputs at the end of the cycle.
        @(posedge clk);
        #1 en = 1'b1;
        repeat (SETUP_CYCLES + TRACE_SCANS * SCAN_CYCLES) begin
            #1 $display("T %0d %b %b", cycle, strobe, pwr_en);
            #7 $display("U %0d %b %b %b %b %b %b", cycle, fold, row, col, valid, flag, hot);
            @(posedge clk);
            cycle = cycle + 1;
        end

        // TABLE
        en = 1'b0;
        tracing = 1'b0;
        repeat (3) @(posedge clk);
        for (mode = 0; mode < 3; mode = mode + 1)
            for (trim_code = 0; trim_code < 128; trim_code = trim_code + 1)
                for (fold_code = -8; fold_code < 8; fold_code = fold_code + 1) begin
                    cal = mode;
                    trim = trim_code;
                    fold_trim = fold_code;
                    strobes = 0;
                    en = 1'b1;
                    repeat (SLOTS) @(negedge strobe);
                end
        $display("END");
        $finish(0);
    end
endmodule
