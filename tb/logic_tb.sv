// REDMUL control logic bench, event-level line

`timescale 1ns / 1ps

module logic_tb;

    // Line fit of the typical model (model/params_tt.inc), in ns and V
    localparam real V0 = 0.45;

    function automatic real fit_d0(input int b);
        case (b)
            0: return 0.182;
            1: return 0.273;
            2: return 0.364;
            default: return 0.546;
        endcase
    endfunction

    function automatic real fit_k(input int b);
        case (b)
            0: return 0.45;
            1: return 0.675;
            2: return 0.90;
            default: return 1.35;
        endcase
    endfunction

    // Preset voltages by select code, and N by code
    function automatic real preset_v(input int code);
        case (code)
            1: return 0.85;
            2: return 1.05;
            default: return 1.25;
        endcase
    endfunction

    function automatic int n_of(input int code);
        case (code)
            0: return 4;
            1: return 5;
            2: return 8;
            3: return 10;
            4: return 16;
            default: return 20;
        endcase
    endfunction

    logic [7:0] data;

    // Watchdog in reference cycles
    localparam int WATCHDOG = 40000;

    logic       ref_clk = 1'b0;
    logic       en = 1'b0;
    logic       cfg_we = 1'b0;
    logic [1:0] cfg_addr = 2'd3;
    logic [7:0] cfg_wdata = 8'd0;
    logic [7:0] cfg_rdata;
    logic       slow_q = 1'b0, lag_q = 1'b0, far_q = 1'b0, win = 1'b0;
    logic       lock, lol, cp_en;
    logic [1:0] preset, band;
    logic [2:0] nsel;
    logic [4:0] icp;

    redmul_ctrl dut (.*);

    // Reference clock with a period the bench may change
    real ref_period = 20.0;

    always #(ref_period / 2) ref_clk = ~ref_clk;

    // Line state and the bench's overrides
    real vctrl = 1.05;
    real pin_v = -1.0;          // >= 0 pins vctrl there
    int  win_mode = 0;          // 0 live, 1 stuck low, 2 stuck high
    int  force_slow = -1;       // >= 0 drives slow_q from the pattern below
    int  force_far = -1;        // >= 0 drives far_q
    int  force_lag = -1;        // 0 or 1 drives lag_q with the pump on, 2 toggles it
    real track_rate = 0.3;      // share of the way to the lock point a TRACK cycle
    real span_lo = 0.30;        // ends of the span in TRACK
    real span_hi = 1.55;
    real static_ns = 0.0;       // error the detector reads at the lock point
    logic [15:0] slow_pattern = 16'h0000;
    int  pattern_index = 0;
    logic slow_toggle = 1'b0;
    int  cycle = 0;

    // Late park above late_mhz (off while negative)
    // Kind 0 reads every compare as an UP, because the window opens too late for DN. Kind 1 lets
    // the ring run on to the 2Nth fall before it parks, so the flags follow 2N periods.
    real late_mhz = -1.0;
    int  late_kind = 0;

    // Slow ring parked to the next reference edge (off while 0)
    // A ring slower than the target by more than half a period waits parked, with its window shut
    // at the edges between, where the harmonic detector sets Detect. lag_q and far_q hold the
    // last compare, as the detector's retimed flags do.
    int  park_detail = 0;
    int  since_injection = 0;

    function automatic real half_period(input int b, input real v);
        if (v <= V0 + 0.01) return 1.0e6;
        return fit_d0(b) + fit_k(b) / (v - V0);
    endfunction

    function automatic real lock_voltage(input int b, input real d);
        if (d <= fit_d0(b)) return 1.8;
        return V0 + fit_k(b) / (d - fit_d0(b));
    endfunction

    function automatic bit late_at(input int b, input real v);
        return late_mhz >= 0.0 && 1.0e3 / (2.0 * half_period(b, v)) > late_mhz;
    endfunction

    // One reference cycle of the line: vctrl, then the detector's flags
    always @(posedge ref_clk) begin
        real d, error, target_v, cycle_span;
        int n, waits;
        bit late;
        cycle <= cycle + 1;
        n = n_of(nsel);
        if (pin_v >= 0.0) vctrl = pin_v;
        else if (preset != 2'b00) vctrl = preset_v(preset) + 0.2 * (vctrl - preset_v(preset));
        else if (cp_en) begin
            // Steer a late ring where its own flags lead: up, or to the 2N-period point
            target_v = lock_voltage(band, ref_period / (2.0 * n));
            if (late_at(band, vctrl))
                target_v = late_kind == 1 ? lock_voltage(band, ref_period / (4.0 * n)) : 1.55;
            if (target_v > span_hi) target_v = span_hi;
            if (target_v < span_lo) target_v = span_lo;
            vctrl = vctrl + track_rate * (target_v - vctrl);
        end
        d = half_period(band, vctrl);
        late = late_at(band, vctrl);
        error = 2.0 * (late && late_kind == 1 ? 2 * n : n) * d - ref_period + static_ns;
        #1;
        slow_toggle = !slow_toggle;
        if (park_detail != 0 && force_slow < 0 && force_far < 0 && !(late && late_kind == 0)) begin
            // Count the edges to the park, then compare on the edge that finds the ring parked
            cycle_span = error + ref_period;
            waits = $rtoi($ceil((cycle_span - d) / ref_period));
            if (waits < 1) waits = 1;
            since_injection = since_injection + 1;
            if (since_injection >= waits) begin
                error = cycle_span - waits * ref_period;
                lag_q <= error > 0.0;
                far_q <= error > 0.1 || error < -0.1;
                slow_q <= waits >= 2;
                since_injection = 0;
            end else begin
                slow_q <= since_injection >= 2;
            end
        end else begin
            since_injection = 0;
            lag_q <= force_lag >= 0 && cp_en ? (force_lag == 2 ? slow_toggle : force_lag[0])
                   : (late && late_kind == 0) || error > 0.0;
            if (force_slow >= 0) begin
                slow_q <= slow_pattern[pattern_index % 16];
                pattern_index = pattern_index + 1;
            end else begin
                slow_q <= !(late && late_kind == 0) && (error > d) && slow_toggle;
            end
            far_q <= force_far >= 0 ? force_far[0]
                   : (late && late_kind == 0) || error > 0.1 || error < -0.1;
        end
    end

    // Window around each reference edge
    always @(posedge ref_clk) begin
        #2 win = win_mode == 2;
        #(ref_period - 4.0) win = win_mode == 0 ? (half_period(band, vctrl) < 1.0e5) : win_mode == 2;
    end

    // Checks and their count
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail = "");
        checks++;
        if (ok) $display("check %s pass %s", name, detail);
        else begin
            failures++;
            $display("check %s FAIL %s", name, detail);
        end
    endtask

    // Register port
    task automatic write_reg(input logic [1:0] addr, input logic [7:0] data);
        @(negedge ref_clk);
        cfg_we = 1'b1;
        cfg_addr = addr;
        cfg_wdata = data;
        @(negedge ref_clk);
        cfg_we = 1'b0;
        cfg_addr = 2'd3;
    endtask

    task automatic read_reg(input logic [1:0] addr, output logic [7:0] data);
        @(negedge ref_clk);
        cfg_addr = addr;
        #1 data = cfg_rdata;
        cfg_addr = 2'd3;
    endtask

    function automatic logic [1:0] state_group();
        return cfg_rdata[7:6];
    endfunction

    // Wait for a state group, counting cycles; -1 when it does not come
    task automatic wait_group(input logic [1:0] group, input int limit, output int cycles);
        cycles = 0;
        while (state_group() != group && cycles < limit) begin
            @(posedge ref_clk);
            #0.5 cycles++;
        end
        if (state_group() != group) cycles = -1;
    endtask

    task automatic run(input int n);
        repeat (n) @(posedge ref_clk);
        #0.5;
    endtask

    // Run until the sequencer reaches a state, adding to cycles, at most up to limit
    task automatic run_until(input logic [2:0] state, input int limit, inout int cycles);
        while (dut.state != state && cycles < limit) begin
            run(1);
            cycles++;
        end
    endtask

    // Target of a mode in MHz and the band spans that hold it
    function automatic real target_mhz();
        return 1.0e3 * n_of(nsel) / ref_period;
    endfunction

    function automatic bit band_holds(input int b, input real f_mhz);
        real f_lo, f_hi;
        f_lo = 1.0e3 / (2.0 * half_period(b, preset_v(1)));
        f_hi = 1.0e3 / (2.0 * half_period(b, preset_v(3)));
        return f_mhz >= f_lo && f_mhz <= f_hi;
    endfunction

    function automatic int expected_half(input int b, input real f_mhz);
        return f_mhz > 1.0e3 / (2.0 * half_period(b, preset_v(2)));
    endfunction

    // The icp table as rtl/redmul_ctrl.sv holds it
    function automatic int table_icp(input int code, input int b, input int h);
        logic [39:0] row;
        case (code)
            0: row = {5'd12, 5'd9, 5'd14, 5'd8, 5'd17, 5'd9, 5'd15, 5'd10};
            1: row = {5'd9, 5'd7, 5'd12, 5'd6, 5'd13, 5'd7, 5'd18, 5'd8};
            2: row = {5'd6, 5'd5, 5'd8, 5'd4, 5'd8, 5'd5, 5'd11, 5'd5};
            3: row = {5'd5, 5'd4, 5'd6, 5'd3, 5'd7, 5'd4, 5'd9, 5'd4};
            4: row = {5'd3, 5'd3, 5'd5, 5'd3, 5'd5, 5'd3, 5'd6, 5'd3};
            default: row = {5'd3, 5'd3, 5'd7, 5'd3, 5'd4, 5'd3, 5'd7, 5'd3};
        endcase
        return row[5 * (2 * b + h) +: 5];
    endfunction

    // Calibrate to a mode and check band, half and pump code
    task automatic calibrate_mode(input int code, input real period_ns);
        int cycles;
        real f;
        ref_period = period_ns;
        write_reg(2'd0, code[7:0]);
        f = 1.0e3 * n_of(code) / period_ns;
        wait_group(2'd3, 400, cycles);
        check($sformatf("lock_N%0d_%0dMHz", n_of(code), int'(1.0e3 / period_ns)), cycles > 0,
              $sformatf("cycles=%0d", cycles));
        check($sformatf("band_N%0d_%0dMHz", n_of(code), int'(1.0e3 / period_ns)),
              band_holds(band, f), $sformatf("band=%0d target=%.1fMHz", band, f));
        check($sformatf("icp_N%0d_%0dMHz", n_of(code), int'(1.0e3 / period_ns)),
              icp == table_icp(code, band, expected_half(band, f)),
              $sformatf("icp=%0d band=%0d", icp, band));
    endtask

    // Move the reference as SEARCH hands over to BRACKET, so that the chosen band runs `ratio`
    // times the new target at pre_v, then follow BRACKET's decision and the lock
    task automatic bracket_entry(input string name, input int code, input real period_ns,
                                 input real ratio, input real late, input int kind);
        int entry, n, cycles, waited;
        real f_v, f_lo, f_hi, d;
        string expected, decided;
        late_mhz = -1.0;
        park_detail = 1;
        ref_period = period_ns;
        write_reg(2'd3, 8'h06);
        write_reg(2'd0, code[7:0]);
        cycles = 0;
        run_until(3'd4, 200, cycles);

        // Set the new reference and the line's late park
        entry = band;
        n = n_of(code);
        f_lo = 1.0e3 / (2.0 * half_period(entry, preset_v(1)));
        f_v = 1.0e3 / (2.0 * half_period(entry, preset_v(2)));
        f_hi = 1.0e3 / (2.0 * half_period(entry, preset_v(3)));
        ref_period = n * 1.0e3 * ratio / f_v;
        late_mhz = late;
        late_kind = kind;
        expected = ratio * f_lo / f_v > 1.0 ? "slower" : ratio * f_hi / f_v < 1.0 ? "faster" : "kept";

        // Wait for the step, the end-band failure or RECENTER
        cycles = 0;
        while (band == entry && !dut.cal_fail && dut.state != 3'd5 && cycles < 80) begin
            run(1);
            cycles++;
        end
        decided = band > entry ? "slower" : band < entry ? "faster" : dut.cal_fail ? "off_end" : "kept";
        check($sformatf("bracket_%s_step", name), decided == expected,
              $sformatf("band %0d: %s, %s expected; line %.2fx the target at pre_lo, %.2fx at pre_v, %.2fx at pre_hi",
                        entry, decided, expected, ratio * f_lo / f_v, ratio, ratio * f_hi / f_v));

        // Lock on the fundamental within the relock bound
        wait_group(2'd3, 400, waited);
        d = half_period(band, vctrl);
        check($sformatf("bracket_%s_lock", name),
              waited >= 0 && cycles + waited <= 150 && (2.0 * n * d - ref_period) < 0.02 * ref_period
              && (2.0 * n * d - ref_period) > -0.02 * ref_period,
              $sformatf("cycles=%0d band=%0d line %.1fMHz target %.1fMHz", waited < 0 ? -1 : cycles + waited,
                        band, 1.0e3 / (2.0 * d), 1.0e3 * n / ref_period));
        late_mhz = -1.0;
        park_detail = 0;
    endtask

    // Early exits of TRACK
    int exits = 0;

    always @(posedge ref_clk) if (dut.state == 3'd6 && dut.track_exit && !dut.ring_dead) exits++;

    // Lock at period_a, move the reference to period_b as the pass's RECENTER begins, so that TRACK
    // meets a target past its band's span, then follow the exit and the relock
    task automatic exit_case(input string name, input int code, input real period_a,
                             input real period_b, input int expect_band);
        int cycles, changed, track_len, exits_before;
        logic [2:0] next_state;
        ref_period = period_a;
        write_reg(2'd3, 8'h06);
        write_reg(2'd0, code[7:0]);
        wait_group(2'd3, 400, cycles);
        write_reg(2'd0, code[7:0]);
        cycles = 0;
        run_until(3'd5, 200, cycles);
        ref_period = period_b;
        changed = cycle;
        exits_before = exits;
        while (dut.state != 3'd6 && cycle - changed < 20) run(1);
        track_len = 0;
        while (dut.state == 3'd6 && track_len < 100) begin
            run(1);
            track_len++;
        end
        next_state = dut.state;
        check($sformatf("exit_%s_track_cycles", name),
              track_len >= 47 && track_len <= 54 && exits == exits_before + 1,
              $sformatf("cycles=%0d exits=%0d", track_len, exits - exits_before));
        check($sformatf("exit_%s_neighbour_bracket", name),
              next_state == 3'd4 && band == expect_band[1:0] && preset == 2'b01,
              $sformatf("state=%0d band=%0d preset=%b", next_state, band, preset));
        wait_group(2'd3, 200, cycles);
        read_reg(2'd3, data);
        check($sformatf("exit_%s_relock_within_150", name),
              cycles > 0 && cycle - changed <= 150 && band == expect_band[1:0] && !data[2],
              $sformatf("cycles=%0d band=%0d status=%h", cycle - changed, band, data));
    endtask

    // A lock that TRACK reaches after a start the sequencer hands it, with the early exit watched
    task automatic no_exit_case(input string name, input int code, input real period_ns,
                                input real start_v);
        int cycles, exits_before, track_len, lag_flips;
        logic last_lag;
        ref_period = period_ns;
        write_reg(2'd3, 8'h06);
        write_reg(2'd0, code[7:0]);
        exits_before = exits;
        cycles = 0;
        run_until(3'd6, 200, cycles);
        if (start_v >= 0.0) begin
            pin_v = start_v;
            run(1);
            pin_v = -1.0;
        end
        track_len = 0;
        while (dut.state == 3'd6 && track_len < 100) begin
            run(1);
            track_len++;
        end
        check($sformatf("no_exit_%s_locks_in_track", name), lock && track_len < 64,
              $sformatf("track cycles=%0d band=%0d vctrl=%.3f", track_len, band, vctrl));
        lag_flips = 0;
        last_lag = lag_q;
        repeat (200) begin
            run(1);
            if (lag_q != last_lag) lag_flips++;
            last_lag = lag_q;
        end
        check($sformatf("no_exit_%s_lock_holds", name), lock && exits == exits_before,
              $sformatf("exits=%0d lag changes in 200 cycles=%0d", exits - exits_before, lag_flips));
    endtask

    // Watchdog
    initial begin
        #(WATCHDOG * 40.0);
        $display("check watchdog FAIL bench did not finish");
        $display("logic_tb done checks=%0d failures=%0d", checks + 1, failures + 1);
        $finish;
    end

    logic [1:0] seen [$];
    int cycles, start, bias_len, cal_len, i;
    bit ok;

    initial begin
        $display("logic_tb: reset, BIAS and the first calibration");
        run(4);
        check("reset_outputs", preset == 2'b00 && !cp_en && !lock && !lol,
              $sformatf("preset=%b cp_en=%b", preset, cp_en));
        fork
            begin
                run(200);
                check("bias_holds_pre_v", preset == 2'b10 && !cp_en && state_group() == 2'd0,
                      $sformatf("preset=%b", preset));
            end
        join_none
        // Two synchroniser cycles, one in OFF, then 1,024 in BIAS
        @(negedge ref_clk);
        en = 1'b1;
        wait_group(2'd1, 2000, bias_len);
        check("bias_length", bias_len == 1027, $sformatf("cycles from en=%0d", bias_len));

        // Preset sequence of the first pass
        ok = 1;
        seen.delete();
        cal_len = 0;
        while (state_group() == 2'd1 && cal_len < 200) begin
            seen.push_back(preset);
            run(1);
            cal_len++;
        end
        for (i = 0; i < 20 && i < seen.size(); i++) ok &= seen[i] == 2'b10;
        for (i = 20; i < 28 && i < seen.size(); i++) ok &= seen[i] == 2'b01;
        for (i = 28; i < 36 && i < seen.size(); i++) ok &= seen[i] == 2'b10;
        for (i = 36; i < 44 && i < seen.size(); i++) ok &= seen[i] == 2'b11;
        for (i = 44; i < 52 && i < seen.size(); i++) ok &= seen[i] == 2'b10;
        check("calibration_length", cal_len == 52, $sformatf("cycles=%0d", cal_len));
        check("preset_order", ok && seen.size() == 52, "pre_v 20, pre_lo 8, pre_v 8, pre_hi 8, pre_v 8");
        check("track_releases", preset == 2'b00 && cp_en, $sformatf("preset=%b cp_en=%b", preset, cp_en));
        start = cycle;
        wait_group(2'd3, 100, cycles);
        check("lock_after_16_quiet", cycles >= 16 && cycles < 64, $sformatf("cycles=%0d", cycles));
        check("lock_pin", lock && !lol, "");
        check("nsel_reset_value", nsel == 3'd3, $sformatf("nsel=%0d", nsel));

        $display("logic_tb: every mode at the ends of its reference range");
        calibrate_mode(0, 10.0);
        calibrate_mode(0, 16.0);
        calibrate_mode(1, 10.0);
        calibrate_mode(1, 20.0);
        calibrate_mode(2, 16.0);
        calibrate_mode(2, 32.0);
        calibrate_mode(3, 20.0);
        calibrate_mode(3, 40.0);
        calibrate_mode(4, 32.0);
        calibrate_mode(4, 40.0);
        calibrate_mode(5, 40.0);

        $display("logic_tb: loss of lock");
        calibrate_mode(3, 20.0);

        // One slow reading in 8 holds lock
        slow_pattern = 16'h0001;
        pattern_index = 0;
        force_slow = 0;
        run(16);
        check("one_slow_in_8_holds", lock, "");
        slow_pattern = 16'h0101;
        pattern_index = 0;
        run(16);
        check("slow_every_8th_holds", lock, "");

        // Slow 1,0,1,0 drops lock within 8 cycles
        slow_pattern = 16'h5555;
        pattern_index = 0;
        cycles = 0;
        while (lock && cycles < 20) begin
            run(1);
            cycles++;
        end
        force_slow = -1;
        check("slow_1010_loses_lock", !lock && cycles <= 8, $sformatf("cycles=%0d", cycles));
        check("lol_sticky_set", lol, "");
        check("lol_to_preset", preset == 2'b10 && !cp_en, $sformatf("preset=%b", preset));
        wait_group(2'd3, 200, cycles);
        check("relock_after_lol", cycles > 0 && cycles <= 124, $sformatf("cycles=%0d", cycles));
        check("lol_holds_after_relock", lol, "");
        write_reg(2'd3, 8'h02);
        run(1);
        check("lol_write_1_clears", !lol, "");

        // far_q 3 running holds, 4 running drops
        force_far = 1;
        run(3);
        force_far = 0;
        run(8);
        check("far_3_running_holds", lock, "");
        force_far = 1;
        cycles = 0;
        while (lock && cycles < 20) begin
            run(1);
            cycles++;
        end
        force_far = -1;
        check("far_4_running_loses_lock", !lock && cycles <= 6, $sformatf("cycles=%0d", cycles));
        wait_group(2'd3, 200, cycles);

        // Dead ring while locked, window stuck low and stuck high
        win_mode = 1;
        cycles = 0;
        while (lock && cycles < 20) begin
            run(1);
            cycles++;
        end
        check("dead_low_in_locked", !lock && cycles <= 6, $sformatf("cycles=%0d", cycles));
        win_mode = 0;
        wait_group(2'd3, 200, cycles);
        win_mode = 2;
        cycles = 0;
        while (lock && cycles < 20) begin
            run(1);
            cycles++;
        end
        check("dead_high_in_locked", !lock && cycles <= 6, $sformatf("cycles=%0d", cycles));
        win_mode = 0;
        wait_group(2'd3, 200, cycles);
        check("relock_after_dead_ring", cycles > 0, $sformatf("cycles=%0d", cycles));

        $display("logic_tb: dead ring in TRACK");
        write_reg(2'd0, 8'd3);
        wait_group(2'd2, 200, cycles);
        win_mode = 1;
        cycles = 0;
        while (state_group() == 2'd2 && cycles < 80) begin
            run(1);
            cycles++;
        end
        win_mode = 0;
        check("dead_ring_in_track_to_preset", state_group() == 2'd1 && cycles <= 6,
              $sformatf("cycles=%0d", cycles));
        wait_group(2'd3, 200, cycles);

        $display("logic_tb: TRACK timeout and cal_fail");
        // far_q stuck with the compares alternating: no one-way push, so only the time-out ends TRACK
        force_far = 1;
        force_lag = 2;
        write_reg(2'd0, 8'd3);
        wait_group(2'd2, 200, cycles);
        cycles = 0;
        while (state_group() == 2'd2 && cycles < 100) begin
            run(1);
            cycles++;
        end
        check("track_timeout_64", cycles == 64, $sformatf("cycles=%0d", cycles));
        read_reg(2'd3, data);
        check("first_fail_no_cal_fail", !data[2], $sformatf("status=%h", data));
        wait_group(2'd2, 200, cycles);
        wait_group(2'd1, 100, cycles);
        read_reg(2'd3, data);
        check("second_fail_sets_cal_fail", data[2], $sformatf("status=%h", data));
        wait_group(2'd2, 200, cycles);
        check("cal_fail_retries", cycles > 0, $sformatf("cycles=%0d", cycles));
        force_far = -1;
        force_lag = -1;
        wait_group(2'd3, 200, cycles);
        read_reg(2'd3, data);
        check("cal_fail_cleared_on_lock", cycles > 0 && !data[2], $sformatf("status=%h", data));

        $display("logic_tb: targets no band can reach");
        ref_period = 10.0;
        write_reg(2'd0, 8'd3);
        wait_group(2'd0, 1, cycles);
        cycles = 0;
        data = 0;
        while (!data[2] && cycles < 200) begin
            read_reg(2'd3, data);
            cycles++;
        end
        check("above_band0_cal_fail", data[2] && data[5:4] == 2'd0,
              $sformatf("status=%h cycles=%0d", data, cycles));
        run(300);
        read_reg(2'd3, data);
        check("above_band0_retries", data[7:6] == 2'd1 && !lock, $sformatf("status=%h", data));
        ref_period = 40.0;
        write_reg(2'd3, 8'h04);
        write_reg(2'd0, 8'd0);
        cycles = 0;
        data = 0;
        while (!data[2] && cycles < 200) begin
            read_reg(2'd3, data);
            cycles++;
        end
        check("below_band3_cal_fail", data[2] && data[5:4] == 2'd3,
              $sformatf("status=%h cycles=%0d", data, cycles));

        $display("logic_tb: line pinned at a rail");
        ref_period = 20.0;
        write_reg(2'd0, 8'd3);
        pin_v = 0.0;
        run(400);
        read_reg(2'd3, data);
        check("pinned_low_cal_fail", data[2] && !lock, $sformatf("status=%h", data));
        pin_v = 1.8;
        write_reg(2'd3, 8'h04);
        run(400);
        read_reg(2'd3, data);
        check("pinned_high_cal_fail", data[2] && !lock, $sformatf("status=%h", data));
        pin_v = -1.0;
        wait_group(2'd3, 400, cycles);
        read_reg(2'd3, data);
        check("unpinned_relocks", cycles > 0 && !data[2], $sformatf("cycles=%0d", cycles));

        $display("logic_tb: N and reference changed apart, both orders");
        // 400 MHz (N = 4, 100 MHz) to 500 MHz (N = 20, 25 MHz): both halfway targets are illegal
        calibrate_mode(0, 10.0);
        write_reg(2'd0, 8'd5);
        run(100);
        read_reg(2'd3, data);
        check("mode_first_cal_fail_between", data[2] && !lock, $sformatf("status=%h", data));
        ref_period = 40.0;
        wait_group(2'd3, 160, cycles);
        check("mode_first_relock", cycles > 0 && cycles <= 150 && band_holds(band, 500.0),
              $sformatf("cycles=%0d band=%0d", cycles, band));
        calibrate_mode(0, 10.0);
        ref_period = 40.0;
        run(100);
        read_reg(2'd3, data);
        check("reference_first_cal_fail_between", data[2] && !lock, $sformatf("status=%h", data));
        write_reg(2'd0, 8'd5);
        wait_group(2'd3, 160, cycles);
        check("reference_first_relock", cycles > 0 && cycles <= 150 && band_holds(band, 500.0),
              $sformatf("cycles=%0d band=%0d", cycles, band));

        $display("logic_tb: registers");
        write_reg(2'd3, 8'h0e);
        write_reg(2'd0, 8'd6);
        read_reg(2'd0, data);
        check("mode_6_refused", data == 8'd5, $sformatf("mode=%0d", data));
        read_reg(2'd3, data);
        check("mode_6_sets_err", data[3], $sformatf("status=%h", data));
        write_reg(2'd3, 8'h08);
        read_reg(2'd3, data);
        check("err_write_1_clears", !data[3], $sformatf("status=%h", data));
        write_reg(2'd0, 8'd7);
        read_reg(2'd0, data);
        check("mode_7_refused", data == 8'd5, $sformatf("mode=%0d", data));
        check("mode_refusal_keeps_lock", lock, "");
        write_reg(2'd3, 8'h08);

        // ICP override at N = 10: 0 and codes outside 3..9 refused
        ref_period = 20.0;
        calibrate_mode(3, 20.0);
        write_reg(2'd2, 8'h80);
        read_reg(2'd2, data);
        check("icp_0_refused", data == 8'h00, $sformatf("icp_reg=%h", data));
        read_reg(2'd3, data);
        check("icp_0_sets_err", data[3], $sformatf("status=%h", data));
        write_reg(2'd3, 8'h08);
        write_reg(2'd2, 8'h80 | 8'd10);
        read_reg(2'd2, data);
        check("icp_above_range_refused", data == 8'h00, $sformatf("icp_reg=%h", data));
        write_reg(2'd2, 8'h80 | 8'd2);
        read_reg(2'd2, data);
        check("icp_below_range_refused", data == 8'h00, $sformatf("icp_reg=%h", data));
        write_reg(2'd3, 8'h08);
        write_reg(2'd2, 8'h80 | 8'd9);
        run(1);
        read_reg(2'd3, data);
        check("icp_9_taken", icp == 5'd9 && !data[3], $sformatf("icp=%0d status=%h", icp, data));
        write_reg(2'd0, 8'd5);
        run(1);
        read_reg(2'd3, data);
        check("mode_drops_unsafe_override", icp != 5'd9 && data[3],
              $sformatf("icp=%0d status=%h", icp, data));
        write_reg(2'd3, 8'h08);

        // BAND override skips the search
        ref_period = 20.0;
        write_reg(2'd0, 8'd3);
        wait_group(2'd3, 200, cycles);
        write_reg(2'd1, 8'h04 | 8'd1);
        run(1);
        cal_len = 0;
        while (state_group() == 2'd1 && cal_len < 200) begin
            run(1);
            cal_len++;
        end
        check("band_override_no_search", band == 2'd1 && cal_len == 39,
              $sformatf("band=%0d cycles=%0d", band, cal_len));
        write_reg(2'd1, 8'h00);
        wait_group(2'd3, 200, cycles);

        // A line about twice the target at pre_v after a reference change, read as it is, with
        // every compare above 450 MHz an UP, and with the park above 450 MHz on the 2Nth fall
        $display("logic_tb: BRACKET entered with a line about twice or half the target");
        bracket_entry("fast_1p9", 3, 20.0, 1.9, -1.0, 0);
        bracket_entry("fast_2p0", 3, 20.0, 2.0, -1.0, 0);
        bracket_entry("fast_2p1", 3, 20.0, 2.1, -1.0, 0);
        bracket_entry("fast_1p9_up", 3, 20.0, 1.9, 450.0, 0);
        bracket_entry("fast_2p0_up", 3, 20.0, 2.0, 450.0, 0);
        bracket_entry("fast_2p1_up", 3, 20.0, 2.1, 450.0, 0);
        bracket_entry("fast_1p9_2n", 3, 20.0, 1.9, 450.0, 1);
        bracket_entry("fast_2p0_2n", 3, 20.0, 2.0, 450.0, 1);
        bracket_entry("fast_2p1_2n", 3, 20.0, 2.1, 450.0, 1);
        // Band 0 right at pre_v and 1.68 times the target at pre_hi, read slow there
        bracket_entry("hi_1p7_up", 3, 25.0, 536.5 / 400.0, 600.0, 0);
        bracket_entry("hi_1p7_2n", 3, 25.0, 536.5 / 400.0, 600.0, 1);
        bracket_entry("slow_1p9", 3, 38.46, 1.0 / 1.9, -1.0, 0);
        bracket_entry("slow_2p0", 3, 38.46, 0.5, -1.0, 0);
        bracket_entry("slow_2p1", 3, 38.46, 1.0 / 2.1, -1.0, 0);
        ref_period = 20.0;
        write_reg(2'd0, 8'd3);
        wait_group(2'd3, 200, cycles);

        // A reference moved as RECENTER begins, past the band's span: TRACK leaves at cycle 47 for
        // the neighbour's BRACKET. 365 MHz is bracketed in band 1's upper half after a step from
        // band 0; 480 MHz lies past band 1's top at 1.30 V (469 MHz). 300 MHz sits in band 1's lower
        // half; 250 MHz lies below its bottom at 0.86 V (260 MHz).
        $display("logic_tb: TRACK's early exit into the neighbour's BRACKET");
        span_hi = 1.30;
        exit_case("up", 3, 27.40, 20.83, 0);
        span_hi = 1.55;
        span_lo = 0.86;
        exit_case("down", 3, 33.33, 40.0, 2);
        span_lo = 0.30;

        // Past band 0's top there is no neighbour: cal_fail and a new pass, as BRACKET does
        span_hi = 1.05;
        ref_period = 20.0;
        write_reg(2'd3, 8'h06);
        write_reg(2'd0, 8'd3);
        cycles = 0;
        run_until(3'd5, 200, cycles);
        ref_period = 17.86;
        start = exits;
        run_until(3'd6, 400, cycles);
        cal_len = 0;
        while (dut.state == 3'd6 && cal_len < 100) begin
            run(1);
            cal_len++;
        end
        check("exit_off_band0_to_preset",
              cal_len == 47 && exits == start + 1 && dut.state == 3'd2 && dut.cal_fail,
              $sformatf("track cycles=%0d state=%0d cal_fail=%b", cal_len, dut.state, dut.cal_fail));
        span_hi = 1.55;

        // A second exit in a row returns to PRESET: 240 MHz lies below bands 1 and 2 at 1.0 V
        ref_period = 33.33;
        write_reg(2'd3, 8'h06);
        write_reg(2'd0, 8'd3);
        cycles = 0;
        run_until(3'd5, 200, cycles);
        ref_period = 41.67;
        span_lo = 1.0;
        start = exits;
        cal_len = 0;
        while (exits < start + 2 && cal_len < 300) begin
            run(1);
            cal_len++;
        end
        run(1);
        check("second_exit_to_preset",
              exits == start + 2 && band == 2'd2 && dut.state == 3'd2 && dut.cal_fail,
              $sformatf("exits=%0d band=%0d state=%0d cal_fail=%b cycles=%0d", exits - start,
                        band, dut.state, dut.cal_fail, cal_len));
        span_lo = 0.30;

        // Locks where the exit must not fire: a target just above pre_lo that locks at the span's
        // end with the compares one way (the line 60 ps fast at 0.862 V), a lock from pre_v at
        // g = 0.1 at the bottom of band 0, starts on the 2x and 3x harmonics of 500 MHz, and a
        // static error of 60 ps
        $display("logic_tb: locks that the early exit leaves alone");
        span_lo = 0.862;
        no_exit_case("span_end", 3, 25.54, -1.0);
        span_lo = 0.30;
        track_rate = 0.1;
        no_exit_case("pre_v_g0p1", 3, 25.60, -1.0);
        no_exit_case("harmonic_2x_g0p1", 3, 20.0, 0.697);
        track_rate = 0.3;
        no_exit_case("harmonic_2x", 3, 20.0, 0.697);
        no_exit_case("harmonic_3x", 3, 20.0, 0.610);
        static_ns = 0.06;
        no_exit_case("static_60ps", 3, 20.0, -1.0);
        static_ns = 0.0;
        ref_period = 20.0;
        write_reg(2'd0, 8'd3);
        wait_group(2'd3, 200, cycles);

        $display("logic_tb: en low resets");
        en = 1'b0;
        #1;
        check("en_low_resets", !lock && !cp_en && preset == 2'b00 && nsel == 3'd3,
              $sformatf("lock=%b preset=%b nsel=%0d", lock, preset, nsel));

        $display("logic_tb done checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
