`timescale 1ns/1ps

module reset_bench;

    localparam real PERIOD_NS   = 62.5;
    localparam real DRIVE_NS    = 5.0;   // inputs change this long after a falling clock edge
    localparam int  PRINT_LIMIT = 40;

    // CLOCK AND INPUTS
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [1:0] cal = 2'b00;
    logic [6:0] trim = 7'd64;
    logic [3:0] fold_trim = 4'd0;
    real        temp_c = 95.0;
    real        vref = 1.0;
    logic [5:0] flag;
    logic       valid, hot;

    always #(PERIOD_NS / 2) clk = ~clk;

    kotis_model dut (
        .temp_c(temp_c), .vref(vref), .clk(clk), .rst_n(rst_n), .en(en), .cal(cal), .trim(trim),
        .fold_trim(fold_trim), .flag(flag), .valid(valid), .hot(hot)
    );

    // CHECKS
    // Every output of the controller, a quarter period after each clock edge and at each change, from the first
    // release of rst_n to the end.
    int   checks = 0;
    int   failures = 0;
    logic checking = 1'b0;
    int   strobes = 0;
    int   valid_rises = 0;
    logic [5:0] flags_seen_high = 6'd0;
    logic [5:0] flags_seen_low = 6'd0;

    wire [40:0] outputs = {dut.pwr_en, dut.fold, dut.row, dut.col, dut.strobe, flag, valid, hot};

    task automatic fail(input string name, input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %s: %s at %0.2f ns", name, message, $realtime);
    endtask

    task automatic check_known();
        checks++;
        if ($isunknown(outputs))
            fail("unknown", $sformatf("pwr_en %b fold %b row %b col %b strobe %b flags %b valid %b hot %b",
                                      dut.pwr_en, dut.fold, dut.row, dut.col, dut.strobe, flag, valid, hot));
    endtask

    always @(posedge clk) begin
        #(PERIOD_NS / 4);
        if (checking) begin
            check_known();
            flags_seen_high |= flag;
            flags_seen_low |= ~flag;
        end
    end

    always @(negedge clk) begin
        #(PERIOD_NS / 4);
        if (checking)
            check_known();
    end

    always @(outputs)
        if (checking)
            check_known();

    always @(posedge dut.strobe)
        if (checking)
            strobes++;

    always @(posedge valid)
        if (checking)
            valid_rises++;

    // STIMULUS
    task automatic wait_cycles(input int count);
        repeat (count) begin
            @(negedge clk);
            #(DRIVE_NS);
        end
    endtask

    task automatic scans_at(input real temp, input int count);
        temp_c = temp;
        wait_cycles(43 + 35 * (count - 1));
    endtask

    initial begin
        #1 rst_n = 1'b0;
        wait_cycles(3);
        rst_n = 1'b1;
        checking = 1'b1;
        wait_cycles(3);

        // scans across the flags
        en = 1'b1;
        scans_at(55.0, 1);
        scans_at(75.0, 1);
        scans_at(85.0, 1);
        scans_at(105.0, 1);
        scans_at(115.0, 1);

        // calibration and the ends of the trim fields
        for (int mode = 1; mode < 4; mode++) begin
            cal = mode;
            scans_at(95.0, 2);
        end
        cal = 2'b00;
        trim = 7'd0;
        fold_trim = 4'b1000;
        scans_at(95.0, 1);
        trim = 7'd127;
        fold_trim = 4'd7;
        scans_at(95.0, 1);
        trim = 7'd64;
        fold_trim = 4'd0;

        // en and rst_n in the middle of a scan
        scans_at(55.0, 1);
        wait_cycles(17);
        en = 1'b0;
        wait_cycles(3);
        en = 1'b1;
        scans_at(115.0, 1);
        wait_cycles(20);
        rst_n = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        scans_at(55.0, 2);

        // a dead controller shows no unknown either, so the run must also have scanned
        checks++;
        if (strobes < 60 || valid_rises < 3 || flags_seen_high !== 6'h3f || flags_seen_low !== 6'h3f)
            fail("activity", $sformatf("%0d strobes, valid rose %0d times, flags seen high %b and low %b", strobes,
                                       valid_rises, flags_seen_high, flags_seen_low));

        $display("reset_checks = %0d", checks);
        $display("reset_failures = %0d", failures);
        $finish(0);
    end

endmodule
