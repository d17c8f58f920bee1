// REDMUL control logic around the loop model

`timescale 1ns / 1ps

module logic_loop #(
    parameter int SCENARIO = 0,         // 0 pinned line, 1 MODE first, 2 reference first, 3 doubling
    parameter int unsigned BIAS_CYCLES = 16
) (
    input  wire ref_clk,
    input  wire slow_q,
    input  wire lag_q,
    input  wire far_q,
    input  wire win,
    output reg  ref_src,
    output reg  pin_low,
    output reg  pin_high,
    output reg  done,
    output wire preset1,
    output wire preset0,
    output wire cp_en,
    output wire band1,
    output wire band0,
    output wire nsel2,
    output wire nsel1,
    output wire nsel0,
    output wire icp4,
    output wire icp3,
    output wire icp2,
    output wire icp1,
    output wire icp0
);

    reg        en;
    reg  [2:0] mode;
    wire       lock, lol, cal_fail, state1, state0, early_exit;
    wire [1:0] state = {state1, state0};

    ctrl_cosim #(.BIAS_CYCLES(BIAS_CYCLES)) ctrl (
        .ref_clk(ref_clk), .en(en), .slow_q(slow_q), .lag_q(lag_q), .far_q(far_q), .win(win),
        .mode2(mode[2]), .mode1(mode[1]), .mode0(mode[0]),
        .preset1(preset1), .preset0(preset0), .cp_en(cp_en), .band1(band1), .band0(band0),
        .nsel2(nsel2), .nsel1(nsel1), .nsel0(nsel0),
        .icp4(icp4), .icp3(icp3), .icp2(icp2), .icp1(icp1), .icp0(icp0),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .state1(state1), .state0(state0),
        .early_exit(early_exit)
    );

    // Reference source, period changed on a rising edge
    real half = 10.0;
    real next_half = 10.0;

    initial ref_src = 1'b0;

    always begin
        #(half) ref_src = 1'b1;
        #(half) ref_src = 1'b0;
        half = next_half;
    end

    // Reference cycles seen by the logic
    integer cycle = 0;

    always @(posedge ref_clk) cycle <= cycle + 1;

    task automatic run(input integer n);
        repeat (n) @(posedge ref_clk);
    endtask

    // Checks
    integer checks = 0;
    integer failures = 0;

    task automatic check(input [8 * 40 - 1:0] name, input bit ok, input integer value);
        checks = checks + 1;
        if (ok) $display("check %0s pass value=%0d", name, value);
        else begin
            failures = failures + 1;
            $display("check %0s FAIL value=%0d", name, value);
        end
    endtask

    // Cycles until lock, or -1 past the limit
    task automatic wait_lock(input integer limit, output integer cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        if (!lock) cycles = -1;
    endtask

    // Cycles until a state group, or -1 past the limit
    task automatic wait_state(input [1:0] group, input integer limit, output integer cycles);
        cycles = 0;
        while (state != group && cycles < limit) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        if (state != group) cycles = -1;
    endtask

    // Longest stay in TRACK, BRACKET passes and cal_fail over a span
    integer track_run, track_longest, entries;
    reg     cal_fail_seen;
    reg [1:0] last_preset;

    task automatic watch(input integer n);
        track_run = 0;
        track_longest = 0;
        entries = 0;
        cal_fail_seen = 1'b0;
        last_preset = {preset1, preset0};
        repeat (n) begin
            @(posedge ref_clk);
            if (state == 2'd2) track_run = track_run + 1;
            else track_run = 0;
            if (track_run > track_longest) track_longest = track_run;
            if ({preset1, preset0} == 2'b01 && last_preset != 2'b01) entries = entries + 1;
            if (cal_fail) cal_fail_seen = 1'b1;
            last_preset = {preset1, preset0};
        end
    endtask

    // Hold lock for a span; the cycle it fell, or -1
    task automatic hold(input integer n, output integer fell);
        fell = -1;
        repeat (n) begin
            @(posedge ref_clk);
            if (!lock && fell < 0) fell = cycle;
        end
    endtask

    integer cycles, fell, changed;

    initial begin
        en = 1'b0;
        mode = 3'd3;
        pin_low = 1'b0;
        pin_high = 1'b0;
        done = 1'b0;
        if (SCENARIO == 1 || SCENARIO == 2) begin
            half = 5.0;
            next_half = 5.0;
            mode = 3'd0;
        end else if (SCENARIO == 3) begin
            half = 20.0;
            next_half = 20.0;
        end
        run(3);
        en = 1'b1;

        if (SCENARIO == 0) begin
            $display("logic_loop: N = 10 at 50 MHz, line pinned at each rail");
            wait_lock(400, cycles);
            check("cold_start_lock", cycles > 0, cycles);
            hold(30, fell);
            check("lock_holds", fell < 0, fell);

            // Pinned low: a dead ring
            pin_low = 1'b1;
            changed = cycle;
            while (lock && cycle - changed < 40) run(1);
            check("pinned_low_loses_lock", !lock && cycle - changed <= 8, cycle - changed);
            check("pinned_low_sets_lol", lol, lol);
            watch(200);
            check("pinned_low_cal_fail", cal_fail_seen, cal_fail);
            check("pinned_low_retries", entries >= 2, entries);
            pin_low = 1'b0;

            // Dead ring met in TRACK
            wait_state(2'd2, 300, cycles);
            check("reaches_track", cycles >= 0, cycles);
            pin_low = 1'b1;
            changed = cycle;
            while (state == 2'd2 && cycle - changed < 80) run(1);
            // The dying ring's last edges, two still cycles and the synchronisers: 10 at most
            check("dead_ring_in_track_to_preset", state == 2'd1 && cycle - changed <= 10,
                  cycle - changed);
            pin_low = 1'b0;
            wait_lock(400, cycles);
            check("relock_after_dead_ring", cycles > 0, cycles);
            run(2);
            check("cal_fail_cleared_on_lock", !cal_fail, cal_fail);

            // Pinned high
            pin_high = 1'b1;
            changed = cycle;
            while (lock && cycle - changed < 40) run(1);
            check("pinned_high_loses_lock", !lock, cycle - changed);
            watch(200);
            check("pinned_high_cal_fail", cal_fail_seen, cal_fail);
            check("pinned_high_retries", entries >= 2, entries);
            check("pinned_high_no_lock", track_longest < 16 && !lock, track_longest);
            pin_high = 1'b0;
            wait_lock(400, cycles);
            check("released_relocks", cycles > 0, cycles);
            hold(30, fell);
            check("released_lock_holds", fell < 0, fell);
        end else if (SCENARIO == 3) begin
            $display("logic_loop: N = 10, reference doubled from 25 to 50 MHz with no register write");
            wait_lock(400, cycles);
            check("cold_start_lock", cycles > 0, cycles);
            hold(30, fell);
            check("lock_holds", fell < 0, fell);

            // The line now sits on the 2x harmonic
            next_half = 10.0;
            changed = cycle;
            while (lock && cycle - changed < 40) run(1);
            check("doubling_loses_lock", !lock && cycle - changed <= 10, cycle - changed);
            check("doubling_sets_lol", lol, lol);
            changed = cycle;
            wait_lock(300, cycles);
            check("doubling_relock_within_150", cycles > 0 && cycle - changed <= 150, cycles);
            check("doubling_band_0", {band1, band0} == 2'd0, {band1, band0});
            hold(40, fell);
            check("doubling_lock_holds", fell < 0, fell);
        end else begin
            $display("logic_loop: 400 MHz (N = 4, 100 MHz) to 500 MHz (N = 20, 25 MHz), %0s first",
                     SCENARIO == 1 ? "MODE" : "reference");
            wait_lock(400, cycles);
            check("cold_start_lock", cycles > 0, cycles);
            hold(30, fell);
            check("lock_holds", fell < 0, fell);

            // First change, then a gap longer than one search
            if (SCENARIO == 1) mode = 3'd5;
            else next_half = 20.0;
            watch(100);
            check("halfway_cal_fail", cal_fail_seen, cal_fail);
            check("halfway_no_lock", !lock, lock);

            // Second change
            if (SCENARIO == 1) next_half = 20.0;
            else mode = 3'd5;
            run(1);
            wait_lock(300, cycles);
            check("relock_within_150", cycles > 0 && cycles <= 150, cycles);
            check("band_0_for_500MHz", {band1, band0} == 2'd0, {band1, band0});
            run(2);
            check("cal_fail_cleared_on_lock", !cal_fail, cal_fail);
            hold(40, fell);
            check("lock_holds_after_relock", fell < 0, fell);
        end

        $display("logic_loop done checks=%0d failures=%0d", checks, failures);
        done = 1'b1;
    end

endmodule
