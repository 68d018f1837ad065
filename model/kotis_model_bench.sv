// Trip temperatures, trim search and transfer of the model, each flag read from a whole scan.

`timescale 1ns/1ps

module kotis_model_bench;
    parameter int  MODE         = 0;      // 0 trip points, 1 trim search at 95 C, 2 flags against temperature
    parameter int  TRIM         = 64;
    parameter int  FOLD_TRIM    = 0;
    parameter real VREF         = 1.0;
    parameter real REACH_C      = 15.0;   // bisection bracket either side of each threshold
    parameter real RESOLUTION_C = 0.001;
    parameter real FROM_C       = -20.0;  // transfer sweep
    parameter real TO_C         = 120.0;
    parameter real STEP_C       = 0.25;

    parameter real VREF_NOMINAL     = 1.0;
    parameter real CENTER_HIGH_C    = 100.0;
    parameter real LEVEL_HIGH_V     = 0.6085;
    parameter real SLOPE_HIGH_V     = -3.111e-3;
    parameter real CURVATURE_HIGH_V = 0.63e-6;
    parameter real VREF_GAIN_HIGH   = 0.85;
    parameter real CENTER_LOW_C     = 75.0;
    parameter real LEVEL_LOW_V      = 0.5917;
    parameter real SLOPE_LOW_V      = -3.360e-3;
    parameter real CURVATURE_LOW_V  = 1.12e-6;
    parameter real VREF_GAIN_LOW    = 0.85;
    parameter real TAP0_SHARE       = 0.420;
    parameter real PITCH_SHARE      = 0.002;
    parameter real OFFSET_V         = 0.0;

    localparam real PERIOD_NS      = 62.5;
    localparam real CALIBRATION_C  = 95.0;
    localparam int  SCAN_CYCLES    = 60;  // en to valid is 43 cycles; more means the scan never ended
    localparam int  CAL_CYCLES     = 45;  // calibration raises no valid, so it runs a whole scan's time

    real        temp_c = 27.0;
    real        vref = VREF;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [1:0] cal = 2'b00;
    logic [6:0] trim = TRIM[6:0];
    logic [3:0] fold_trim = FOLD_TRIM[3:0];
    logic [5:0] flag;
    logic       valid, hot;
    integer     failures = 0;

    kotis_model #(
        .VREF_NOMINAL(VREF_NOMINAL),
        .CENTER_HIGH_C(CENTER_HIGH_C), .LEVEL_HIGH_V(LEVEL_HIGH_V), .SLOPE_HIGH_V(SLOPE_HIGH_V),
        .CURVATURE_HIGH_V(CURVATURE_HIGH_V), .VREF_GAIN_HIGH(VREF_GAIN_HIGH),
        .CENTER_LOW_C(CENTER_LOW_C), .LEVEL_LOW_V(LEVEL_LOW_V), .SLOPE_LOW_V(SLOPE_LOW_V),
        .CURVATURE_LOW_V(CURVATURE_LOW_V), .VREF_GAIN_LOW(VREF_GAIN_LOW),
        .TAP0_SHARE(TAP0_SHARE), .PITCH_SHARE(PITCH_SHARE), .OFFSET_V(OFFSET_V)
    ) monitor (
        .temp_c(temp_c), .vref(vref), .clk(clk), .rst_n(rst_n), .en(en), .cal(cal), .trim(trim),
        .fold_trim(fold_trim), .flag(flag), .valid(valid), .hot(hot)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ONE SCAN
    // Every scan starts from power-down, so no slot of it saw the previous temperature.
    task automatic scan(input real celsius);
        integer cycles;
        en = 1'b0;
        repeat (2) @(posedge clk);
        temp_c = celsius;
        #1 en = 1'b1;
        if (cal != 2'b00) begin
            repeat (CAL_CYCLES) @(posedge clk);
            #1;
            return;
        end
        cycles = 0;
        while (valid !== 1'b1 && cycles < SCAN_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        if (valid !== 1'b1) begin
            $display("error: no valid after %0d cycles at %.3f C", cycles, celsius);
            failures++;
        end
    endtask

    function automatic real threshold(input int index);
        return 60.0 + 10.0 * index;
    endfunction

    // TRIP POINTS
    task automatic trip_points;
        real cold, warm, middle;
        for (int index = 0; index < 6; index++) begin
            cold = threshold(index) - REACH_C;
            warm = threshold(index) + REACH_C;
            scan(cold);
            if (flag[index] !== 1'b0)
                failures++;
            scan(warm);
            if (flag[index] !== 1'b1)
                failures++;
            while (warm - cold > RESOLUTION_C) begin
                middle = (warm + cold) / 2.0;
                scan(middle);
                if (flag[index] === 1'b1)
                    warm = middle;
                else if (flag[index] === 1'b0)
                    cold = middle;
                else begin
                    failures++;
                    cold = warm;
                end
            end
            $display("model_trip_%0dc = %.4f", 60 + 10 * index, (warm + cold) / 2.0);
        end
    endtask

    // TRIM SEARCH
    // As a tester finds the codes: the first code whose calibration scan reads hot, high tap then low tap.
    task automatic calibration_code(input logic [1:0] mode, input int low, input int high, output int code);
        int bottom, top, middle;
        bottom = low - 1;
        top = high;
        while (top - bottom > 1) begin
            middle = (top + bottom) / 2;
            if (mode == 2'b01)
                trim = middle[6:0];
            else
                fold_trim = middle[3:0];
            cal = mode;
            scan(CALIBRATION_C);
            if (hot === 1'b1)
                top = middle;
            else
                bottom = middle;
        end
        code = top;
    endtask

    task automatic trim_search;
        int trim_code, fold_code;
        calibration_code(2'b01, 0, 127, trim_code);
        trim = trim_code[6:0];
        calibration_code(2'b10, -8, 7, fold_code);
        fold_trim = fold_code[3:0];
        cal = 2'b00;
        $display("model_trim_code = %0d", trim_code);
        $display("model_fold_trim_code = %0d", fold_code);
    endtask

    // TRANSFER
    task automatic transfer;
        for (real celsius = FROM_C; celsius <= TO_C + STEP_C / 2; celsius += STEP_C) begin
            scan(celsius);
            $display("flags %.3f %b", celsius, flag);
        end
    endtask

    initial begin
        #(PERIOD_NS) rst_n = 1'b1;
        case (MODE)
            0: trip_points;
            1: trim_search;
            2: transfer;
            default: failures++;
        endcase
        $display("model_failures = %0d", failures);
        $finish;
    end
endmodule
