`timescale 1ns/1ps

`define CHECK(condition, name, message) \
    begin \
        checks++; \
        if (!(condition)) \
            fail(name, $sformatf message); \
    end

module logic_bench;

    localparam real PERIOD_NS         = 62.5;
    localparam real DRIVE_NS          = 5.0;   // inputs change this long after a falling clock edge
    localparam real GUARD_C           = 3.0;   // flags are judged this far from the model's trip points
    localparam int  SETUP_CYCLES      = 8;
    localparam int  SCAN_CYCLES       = 35;    // back-to-back scans skip the setup
    localparam int  LATCH_PHASE       = 34;
    localparam int  FIRST_VALID_EDGES = 43;
    localparam int  CAL_HIGH_BASE     = 102;
    localparam int  CAL_LOW_BASE      = 52;
    localparam int  PRINT_LIMIT       = 40;
    localparam int  RANDOM_CYCLES     = 8000;
    localparam real WATCHDOG_NS       = 3.0e7;

    // CLOCK AND INPUTS
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [1:0] cal = 2'b00;
    logic [6:0] trim = 7'd64;
    logic [3:0] fold_trim = 4'd0;
    real        temp_c = 27.0;
    real        vref = 1.0;
    logic [5:0] flag;
    logic       valid, hot;

    always #(PERIOD_NS / 2) clk = ~clk;

    kotis_model dut (
        .temp_c(temp_c), .vref(vref), .clk(clk), .rst_n(rst_n), .en(en), .cal(cal), .trim(trim),
        .fold_trim(fold_trim), .flag(flag), .valid(valid), .hot(hot)
    );

    // REFERENCE BLOCKS
    // The model's own sensor, ladder and comparator, driven directly, give its trip point for any tap and fold.
    real         probe_temp = 27.0;
    real         probe_vsense, probe_vtap;
    logic        probe_fold = 1'b0;
    logic        probe_strobe = 1'b0;
    logic        probe_decision, probe_selected;
    logic [15:0] probe_row = 16'd1;
    logic [15:0] probe_col = 16'd1;

    kotis_sensor_model probe_sensor (
        .temp_c(probe_temp), .vref(vref), .en(1'b1), .fold(probe_fold), .vsense(probe_vsense)
    );

    kotis_ladder_model probe_ladder (
        .vref(vref), .en(1'b1), .row(probe_row), .col(probe_col), .vtap(probe_vtap), .selected(probe_selected)
    );

    kotis_comparator_model probe_comparator (
        .en(1'b1), .strobe(probe_strobe), .vtap(probe_vtap), .vsense(probe_vsense), .decision(probe_decision)
    );

    // SCAN TABLES
    // Slots in scan order: 90, 100, 110 C with the fold released, then 60, 70, 80 C with it asserted.
    function automatic int slot_base(input int slot);
        case (slot)
            0:       return 109;
            1:       return 94;
            2:       return 78;
            3:       return 110;
            4:       return 93;
            default: return 76;
        endcase
    endfunction

    function automatic int slot_flag(input int slot);
        case (slot)
            0:       return 3;
            1:       return 4;
            2:       return 5;
            3:       return 0;
            4:       return 1;
            default: return 2;
        endcase
    endfunction

    function automatic int slot_loaded(input int phase);
        case (phase)
            0:       return 0;
            7:       return 1;
            12:      return 2;
            17:      return 3;
            24:      return 4;
            29:      return 5;
            default: return -1;
        endcase
    endfunction

    function automatic int slot_strobed(input int phase);
        case (phase)
            6:       return 0;
            11:      return 1;
            16:      return 2;
            23:      return 3;
            28:      return 4;
            33:      return 5;
            default: return -1;
        endcase
    endfunction

    function automatic logic calibrating_mode(input logic [1:0] mode);
        return mode == 2'b01 || mode == 2'b10;
    endfunction

    function automatic logic expected_fold(input int slot, input logic [1:0] mode);
        if (mode == 2'b01)
            return 1'b0;
        if (mode == 2'b10)
            return 1'b1;
        return slot >= 3;
    endfunction

    function automatic int expected_tap(input int slot, input logic [1:0] mode, input int trim_code,
                                        input int fold_code, input int base_override);
        int base, sum;
        if (mode == 2'b01)
            base = CAL_HIGH_BASE;
        else if (mode == 2'b10)
            base = CAL_LOW_BASE;
        else
            base = slot_base(slot);
        if (base_override >= 0)
            base = base_override;
        sum = base + trim_code - 64 + (expected_fold(slot, mode) ? fold_code : 0);
        return sum < 0 ? 0 : sum > 255 ? 255 : sum;
    endfunction

    // FAILURES
    int checks = 0;
    int failures = 0;

    task automatic fail(input string name, input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %s: %s at %0.2f ns", name, message, $realtime);
    endtask

    // SCOREBOARD
    // An independent copy of the scan: it loads each slot's tap and fold from the inputs at the slot's first edge,
    // strobes at its last, and loads the flags one cycle after the sixth strobe unless a slot of the scan was
    // loaded in calibration.
    int         cycle = -1;          // edges since the scan started from power-down
    int         flag_loads = 0;
    int         base_override = -1;
    int         strobe_slot = -1;    // slot strobed at the last edge
    int         ref_tap = 0;
    int         ref_strobes = 0;
    logic       ref_active = 1'b0;
    logic       ref_fold = 1'b0;
    logic       ref_valid = 1'b0;
    logic       ref_hot = 1'b0;
    logic       pending_hot = 1'b0;
    logic [5:0] ref_flag = 6'd0;
    logic [5:0] scan_decisions = 6'd0;
    logic       scan_calibrating = 1'b0;
    event       scan_ended, flags_loaded;

    task automatic load_slot(input int slot);
        ref_tap  = expected_tap(slot, cal, trim, $signed(fold_trim), base_override);
        ref_fold = expected_fold(slot, cal);
        scan_calibrating = calibrating_mode(cal) || (scan_calibrating && slot != 0);
    endtask

    always @(posedge clk or negedge rst_n) begin : scoreboard
        int   phase;
        logic load_flags;
        load_flags = 1'b0;
        strobe_slot = -1;
        if (!rst_n) begin
            cycle = -1;
            ref_active = 1'b0;
            ref_tap = 0;
            ref_fold = 1'b0;
            ref_valid = 1'b0;
            ref_hot = 1'b0;
            ref_flag = 6'd0;
            scan_calibrating = 1'b0;
        end else begin
            if (!en) begin
                cycle = -1;
                ref_active = 1'b0;
            end else begin
                cycle = ref_active ? cycle + 1 : 0;
                ref_active = 1'b1;
                if (cycle == 0)
                    load_slot(0);
                if (cycle >= SETUP_CYCLES) begin
                    phase = (cycle - SETUP_CYCLES) % SCAN_CYCLES;
                    if (slot_loaded(phase) >= 0)
                        load_slot(slot_loaded(phase));
                    strobe_slot = slot_strobed(phase);
                    if (strobe_slot >= 0)
                        ref_strobes++;
                    if (phase == LATCH_PHASE) begin
                        -> scan_ended;
                        if (!scan_calibrating) begin
                            ref_flag = scan_decisions;
                            load_flags = 1'b1;
                            flag_loads++;
                            -> flags_loaded;
                        end
                    end
                end
            end
            ref_valid = en && (ref_valid || load_flags);
        end
    end

    // CHECKS
    // Every output is compared with the scoreboard a quarter period after each clock edge.
    int strobe_edges = 0;
    int strobes_checked = 0;

    always @(posedge dut.strobe)
        strobe_edges++;

    always @(posedge clk) begin
        #(PERIOD_NS / 4);
        check_outputs(1'b1);
    end

    always @(negedge clk) begin
        #(PERIOD_NS / 4);
        check_outputs(1'b0);
    end

    task check_outputs(input logic high_phase);
        logic strobing;
        strobing = high_phase && strobe_slot >= 0;

        if (ref_active)
            `CHECK(dut.pwr_en === 1'b1 && dut.row === 16'd1 << (ref_tap / 16) && dut.col === 16'd1 << (ref_tap % 16)
                   && dut.fold === ref_fold, "select",
                   ("pwr_en %b row %b col %b fold %b, expected tap %0d fold %b (cal %b trim %0d fold_trim %0d)",
                    dut.pwr_en, dut.row, dut.col, dut.fold, ref_tap, ref_fold, cal, trim, $signed(fold_trim)))
        else
            `CHECK(dut.pwr_en === 1'b0 && dut.row === 16'd0 && dut.col === 16'd0 && dut.fold === 1'b0
                   && dut.vsense == 0.0 && dut.vtap == 0.0, "power",
                   ("pwr_en %b row %b col %b fold %b sensor %.4f V ladder %.4f V while powered down", dut.pwr_en,
                    dut.row, dut.col, dut.fold, dut.vsense, dut.vtap))

        `CHECK(dut.strobe === strobing && strobe_edges == ref_strobes, "strobe",
               ("strobe %b after %0d rising edges, expected %b after %0d", dut.strobe, strobe_edges, strobing,
                ref_strobes))
        if (strobing) begin
            `CHECK(dut.decision === 1'b0 || dut.decision === 1'b1, "decision",
                   ("decision %b in slot %0d", dut.decision, strobe_slot))
            scan_decisions[slot_flag(strobe_slot)] = dut.decision;
            pending_hot = dut.decision;
            strobes_checked++;
        end
        if (!high_phase && strobe_slot >= 0)
            ref_hot = pending_hot;

        `CHECK(hot === ref_hot && valid === ref_valid && flag === ref_flag && !$isunknown(hot) && !$isunknown(flag),
               "output",
               ("hot %b valid %b flags %b, expected %b %b %b", hot, valid, flag, ref_hot, ref_valid, ref_flag))
    endtask

    // TRIP POINTS
    real trips [0:5];   // by flag bit, at the present trim
    int  judged = 0;
    int  judged_high = 0;

    task automatic probe(input int tap, input logic fold_state, input real temp, output logic decision);
        probe_temp = temp;
        probe_fold = fold_state;
        probe_row = 16'd1 << (tap / 16);
        probe_col = 16'd1 << (tap % 16);
        #1 probe_strobe = 1'b1;
        #1 probe_strobe = 1'b0;
        decision = probe_decision;
    endtask

    task automatic trip_point(input int tap, input logic fold_state, output real trip);
        real  cold, warm, middle;
        logic decision;
        cold = -100.0;
        warm = 250.0;
        probe(tap, fold_state, cold, decision);
        `CHECK(decision === 1'b0, "trip", ("tap %0d reads hot at %.0f C", tap, cold))
        probe(tap, fold_state, warm, decision);
        `CHECK(decision === 1'b1, "trip", ("tap %0d reads cold at %.0f C", tap, warm))
        repeat (40) begin
            middle = (cold + warm) / 2;
            probe(tap, fold_state, middle, decision);
            if (decision)
                warm = middle;
            else
                cold = middle;
        end
        trip = (cold + warm) / 2;
    endtask

    task automatic find_trips(input int trim_code, input int fold_code);
        real trip;
        for (int slot = 0; slot < 6; slot++) begin
            trip_point(expected_tap(slot, 2'b00, trim_code, fold_code, -1), slot >= 3, trip);
            trips[slot_flag(slot)] = trip;
        end
    endtask

    task automatic judge_flags(input real temp);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (temp >= trips[bit_index] + GUARD_C) begin
                `CHECK(flag[bit_index] === 1'b1, "temperature",
                       ("flag %0d reads %b at %.1f C, trip point %.2f C", bit_index, flag[bit_index], temp,
                        trips[bit_index]))
                judged++;
                judged_high++;
            end else if (temp <= trips[bit_index] - GUARD_C) begin
                `CHECK(flag[bit_index] === 1'b0, "temperature",
                       ("flag %0d reads %b at %.1f C, trip point %.2f C", bit_index, flag[bit_index], temp,
                        trips[bit_index]))
                judged++;
            end
    endtask

    // STIMULUS STEPS
    task automatic drive_point();
        @(negedge clk);
        #(DRIVE_NS);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count)
            drive_point();
    endtask

    task automatic wait_scan_end();
        @(scan_ended);
        drive_point();
    endtask

    task automatic wait_flags();
        @(flags_loaded);
        drive_point();
    endtask

    task automatic wait_strobes(input int count);
        repeat (count)
            @(negedge dut.strobe);
        #(DRIVE_NS);
    endtask

    task automatic set_trim(input int trim_code, input int fold_code);
        trim = trim_code;
        fold_trim = fold_code;
    endtask

    // Counts rising edges from now until valid reads 1 just after one, or -1 past twice the scan time.
    task automatic edges_to_valid(output int count);
        count = -1;
        for (int edge_index = 1; edge_index <= 2 * FIRST_VALID_EDGES; edge_index++) begin
            @(posedge clk);
            #1;
            if (valid === 1'b1) begin
                count = edge_index;
                break;
            end
        end
    endtask

    // FIRST SCAN AND BACK-TO-BACK SCANS
    task automatic first_scan();
        int  count;
        real rises [0:12];
        en = 1'b1;
        edges_to_valid(count);
        `CHECK(count == FIRST_VALID_EDGES, "scan_time", ("valid rose %0d edges after en, not %0d", count,
                                                          FIRST_VALID_EDGES))
        for (int index = 0; index < 13; index++) begin
            @(posedge dut.strobe);
            rises[index] = $realtime;
        end
        for (int index = 0; index < 7; index++)
            `CHECK(rises[index + 6] - rises[index] > (SCAN_CYCLES - 0.01) * PERIOD_NS
                   && rises[index + 6] - rises[index] < (SCAN_CYCLES + 0.01) * PERIOD_NS, "scan_time",
                   ("strobes %0d and %0d lie %.1f ns apart in back-to-back scans", index, index + 6,
                    rises[index + 6] - rises[index]))
        drive_point();
    endtask

    // TEMPERATURE SWEEP
    task automatic sweep(input int trim_code, input int fold_code, input real step, input logic upward);
        real temp;
        wait_scan_end();
        set_trim(trim_code, fold_code);
        find_trips(trim_code, fold_code);
        wait_scan_end();
        temp = upward ? -20.0 : 120.0;
        temp_c = temp;
        while (temp >= -20.0 - 1e-6 && temp <= 120.0 + 1e-6) begin
            wait_flags();
            judge_flags(temp);
            temp = upward ? temp + step : temp - step;
            temp_c = temp;
        end
    endtask

    // CALIBRATION
    // Three scans in one mode from running scans, then back to normal scans.
    task automatic calibration_run(input logic [1:0] mode, input real temp);
        logic expected;
        wait_flags();
        temp_c = temp;
        cal = mode;
        repeat (3)
            wait_scan_end();
        probe(expected_tap(5, mode, trim, $signed(fold_trim), -1), expected_fold(5, mode), temp, expected);
        `CHECK(hot === expected, "calibration", ("hot %b in mode %b at %.1f C, the model reads %b", hot, mode, temp,
                                                 expected))
        drive_point();
        cal = 2'b00;
        wait_flags();
        judge_flags(temp);
        wait_cycles(1);
    endtask

    // Calibration entered and left in the middle of a scan: no scan with a calibrating slot may load the flags.
    task automatic calibration_mid_scan(input int slots_before, input int slots_after);
        wait_flags();
        wait_strobes(slots_before);
        cal = 2'b01;
        wait_strobes(6 + slots_after);
        cal = 2'b00;
        wait_flags();
        wait_cycles(1);
    endtask

    // The search that a tester runs: the first code that reads hot, first trim with cal = 01, then
    // fold_trim with cal = 10. Each code is set after a strobe and read after the next one.
    task automatic pin_search(input logic [1:0] mode, input int low_code, input int high_code, output int found);
        int low, high, middle;
        low = low_code;
        high = high_code;
        cal = mode;
        wait_strobes(1);
        while (low < high) begin
            middle = low + (high - low) / 2;
            if (mode == 2'b01)
                trim = middle;
            else
                fold_trim = middle;
            wait_strobes(1);
            if (hot === 1'b1)
                high = middle;
            else
                low = middle + 1;
        end
        found = low;
    endtask

    task automatic model_search(input logic [1:0] mode, input int low_code, input int high_code, input int trim_code,
                                input real temp, output int found);
        int   low, high, middle;
        logic decision;
        low = low_code;
        high = high_code;
        while (low < high) begin
            middle = low + (high - low) / 2;
            if (mode == 2'b01)
                probe(expected_tap(0, mode, middle, 0, -1), 1'b0, temp, decision);
            else
                probe(expected_tap(0, mode, trim_code, middle, -1), 1'b1, temp, decision);
            if (decision)
                high = middle;
            else
                low = middle + 1;
        end
        found = low;
    endtask

    task automatic trim_search(input real temp);
        int pin_trim, pin_fold, model_trim, model_fold;
        wait_flags();
        temp_c = temp;
        fold_trim = 4'd0;
        pin_search(2'b01, 0, 127, pin_trim);
        trim = pin_trim;
        pin_search(2'b10, -8, 7, pin_fold);
        fold_trim = pin_fold;
        cal = 2'b00;
        model_search(2'b01, 0, 127, 0, temp, model_trim);
        model_search(2'b10, -8, 7, model_trim, temp, model_fold);
        `CHECK(pin_trim == model_trim && pin_fold == model_fold, "calibration",
               ("search through the pins at %.1f C found trim %0d fold_trim %0d, the model %0d and %0d", temp,
                pin_trim, pin_fold, model_trim, model_fold))
        drive_point();
    endtask

    // TRIM FIELDS
    // Every code pair in normal scans and in both calibration modes, changed at every slot, then every slot at
    // the ends of both fields.
    task automatic trim_table();
        wait_scan_end();
        for (int mode = 0; mode < 4; mode++) begin
            cal = mode;
            for (int trim_code = 0; trim_code < 128; trim_code++)
                if (mode < 3 || trim_code < 2 || trim_code > 125)
                    for (int fold_code = -8; fold_code < 8; fold_code++) begin
                        set_trim(trim_code, fold_code);
                        wait_strobes(1);
                    end
        end
        cal = 2'b00;
        for (int corner = 0; corner < 4; corner++) begin
            wait_scan_end();
            set_trim(corner / 2 * 127, corner % 2 ? 7 : -8);
        end
        wait_scan_end();
    endtask

    // The highest address that the pins reach is 180, so the clamp at 255 is shown by forcing the base address.
    // The base is released with en low and cal toggled, so its logic is evaluated again before the next scan.
    logic [7:0] forced;

    task automatic forced_base(input int base, input int trim_code, input int fold_code);
        en = 1'b0;
        wait_cycles(2);
        forced = base;
        force dut.control.base = forced;
        base_override = base;
        set_trim(trim_code, fold_code);
        for (int mode = 0; mode < 3; mode++) begin
            cal = mode;
            en = 1'b1;
            repeat (2)
                wait_scan_end();
            en = 1'b0;
            wait_cycles(2);
        end
        release dut.control.base;
        base_override = -1;
        cal = 2'b01;
        #1 cal = 2'b00;
        en = 1'b1;
    endtask

    // EN AND RST_N IN THE MIDDLE OF A SCAN
    task automatic enable_break(input int delay, input int off_cycles, input real temp);
        int count;
        wait_flags();
        temp_c = temp;
        wait_cycles(delay);
        en = 1'b0;
        wait_cycles(off_cycles);
        en = 1'b1;
        edges_to_valid(count);
        `CHECK(count == FIRST_VALID_EDGES, "scan_time", ("valid rose %0d edges after en came back, not %0d", count,
                                                          FIRST_VALID_EDGES))
        judge_flags(temp);
        drive_point();
    endtask

    task automatic setup_break(input int delay, input real temp);
        int count;
        en = 1'b0;
        temp_c = temp;
        wait_cycles(2);
        en = 1'b1;
        wait_cycles(delay);
        en = 1'b0;
        wait_cycles(1);
        en = 1'b1;
        edges_to_valid(count);
        `CHECK(count == FIRST_VALID_EDGES, "scan_time", ("valid rose %0d edges after en came back, not %0d", count,
                                                          FIRST_VALID_EDGES))
        judge_flags(temp);
        drive_point();
    endtask

    // rst_n falls in the low clock phase only: a strobe already high ends with its clock half period, because
    // the clock gate's latch has no reset.
    task automatic reset_break(input int delay, input real temp);
        int count;
        wait_flags();
        temp_c = temp;
        wait_cycles(delay);
        rst_n = 1'b0;
        #1;
        `CHECK(flag === 6'd0 && valid === 1'b0 && hot === 1'b0 && dut.pwr_en === 1'b0 && dut.fold === 1'b0
               && dut.row === 16'd0 && dut.col === 16'd0 && dut.strobe === 1'b0, "reset",
               ("flags %b valid %b hot %b pwr_en %b fold %b strobe %b just after rst_n fell", flag, valid, hot,
                dut.pwr_en, dut.fold, dut.strobe))
        wait_cycles(2);
        rst_n = 1'b1;
        edges_to_valid(count);
        `CHECK(count == FIRST_VALID_EDGES, "scan_time", ("valid rose %0d edges after reset, not %0d", count,
                                                          FIRST_VALID_EDGES))
        judge_flags(temp);
        drive_point();
    endtask

    // RANDOM RUN
    // Inputs change at random drive points under a fixed seed; the scoreboard judges every cycle.
    task automatic random_run();
        int seed, draw;
        seed = 1;
        for (int index = 0; index < RANDOM_CYCLES; index++) begin
            drive_point();
            draw = $unsigned($random(seed)) % 1000;
            if (!rst_n) begin
                if (draw < 500)
                    rst_n = 1'b1;
            end else if (draw < 2) begin
                rst_n = 1'b0;
            end else if (draw < 7) begin
                en = ~en;
            end else if (draw < 12) begin
                cal = $unsigned($random(seed)) % 4;
            end else if (draw < 32) begin
                set_trim($unsigned($random(seed)) % 128, $unsigned($random(seed)) % 16);
            end else if (draw < 82) begin
                temp_c = -20.0 + ($unsigned($random(seed)) % 1400) / 10.0;
            end
            if (!en && draw >= 900)
                en = 1'b1;
        end
        rst_n = 1'b1;
        en = 1'b1;
        cal = 2'b00;
        set_trim(64, 0);
        wait_flags();
    endtask

    // SEQUENCE
    real pair_temps [0:3];
    int  settings_trim [0:4];
    int  settings_fold [0:4];

    initial begin
        pair_temps = '{58.0, 116.0, 75.0, 95.0};
        settings_trim = '{64, 0, 127, 30, 100};
        settings_fold = '{0, -8, 7, -5, 3};

        // reset and power-down
        #1 rst_n = 1'b0;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(3);
        find_trips(64, 0);
        first_scan();

        // flags across the range
        for (int index = 0; index < 5; index++)
            sweep(settings_trim[index], settings_fold[index], index == 0 ? 0.5 : 1.0, index % 2 == 0);
        wait_scan_end();
        set_trim(64, 0);
        find_trips(64, 0);

        // calibration
        for (int mode = 1; mode <= 3; mode++) begin
            calibration_run(mode, 60.0);
            calibration_run(mode, 94.0);
            calibration_run(mode, 96.0);
            calibration_run(mode, 120.0);
        end
        calibration_mid_scan(3, 1);
        calibration_mid_scan(0, 5);
        trim_search(95.0);
        trim_search(88.0);
        wait_scan_end();
        set_trim(64, 0);

        // trim fields and saturation
        temp_c = 95.0;
        trim_table();
        forced_base(250, 127, 7);
        forced_base(5, 0, -8);
        wait_scan_end();
        set_trim(64, 0);
        find_trips(64, 0);

        // en and rst_n in the middle of a scan
        for (int delay = 0; delay < 2 * SCAN_CYCLES + 2; delay++) begin
            enable_break(delay, 1 + delay % 3, pair_temps[delay % 4]);
            if (delay <= SETUP_CYCLES + 6)
                setup_break(delay, pair_temps[(delay + 2) % 4]);
        end
        for (int delay = 0; delay < SCAN_CYCLES + 2; delay += 3)
            reset_break(delay, pair_temps[delay % 4]);

        // random inputs
        random_run();

        summary();
    end

    initial begin
        #(WATCHDOG_NS);
        fail("watchdog", "the sequence did not finish");
        summary();
    end

    // SUMMARY
    task automatic summary();
        `CHECK(strobes_checked > 1000 && flag_loads > 100, "coverage",
               ("only %0d strobes and %0d flag loads checked", strobes_checked, flag_loads))
        `CHECK(judged_high > 1000 && judged - judged_high > 1000, "coverage",
               ("only %0d flags judged high and %0d low", judged_high, judged - judged_high))
        $display("logic_checks = %0d", checks);
        $display("logic_failures = %0d", failures);
        $finish(0);
    endtask

endmodule
