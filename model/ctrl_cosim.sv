// REDMUL control logic for d_cosim

// Build and use from an ngspice deck, one scalar node a bit:
//   iverilog -g2012 -s ctrl_cosim -P ctrl_cosim.BIAS_CYCLES=16 -o ctrl.vvp \
//       model/ctrl_cosim.sv rtl/redmul_ctrl.sv
//   actrl [ref_clk en slow_q lag_q far_q win mode2 mode1 mode0]
//   + [preset1 preset0 cp_en band1 band0 nsel2 nsel1 nsel0 icp4 icp3 icp2 icp1 icp0
//   +  lock lol cal_fail state1 state0 early_exit] ctrl
//   .model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
// A code on mode2..0 other than MODE's is written on the next reference edge (codes 6 and 7 are
// not written). STATUS is read on every edge without a write, so cal_fail and state lag the
// logic by one cycle. early_exit is high for the cycle after TRACK's early exit, read from inside
// the logic for the benches' count. BIAS_CYCLES = 1024 is the product's value, for cold-start runs.
// Give en a falling edge before its rise: Icarus resets the logic on that edge, and an en that is
// low from the first time point leaves MODE and the other registers unknown.

`timescale 1ns / 1ps

module ctrl_cosim #(
    parameter int unsigned BIAS_CYCLES = 1024
) (
    input  wire ref_clk,
    input  wire en,
    input  wire slow_q,
    input  wire lag_q,
    input  wire far_q,
    input  wire win,
    input  wire mode2,
    input  wire mode1,
    input  wire mode0,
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
    output wire icp0,
    output wire lock,
    output wire lol,
    output reg  cal_fail,
    output reg  state1,
    output reg  state0,
    output reg  early_exit
);

    wire [2:0] mode = {mode2, mode1, mode0};
    wire [7:0] cfg_rdata;
    wire [1:0] preset, band;
    wire [2:0] nsel;
    wire [4:0] icp;

    // Write MODE until the logic holds the deck's code; a write in the logic's reset is lost
    wire       cfg_we = en && mode != nsel && mode <= 3'd5;

    redmul_ctrl #(.BIAS_CYCLES(BIAS_CYCLES)) ctrl (
        .ref_clk  (ref_clk),
        .en       (en),
        .cfg_we   (cfg_we),
        .cfg_addr (cfg_we ? 2'd0 : 2'd3),
        .cfg_wdata({5'd0, mode}),
        .cfg_rdata(cfg_rdata),
        .slow_q   (slow_q),
        .lag_q    (lag_q),
        .far_q    (far_q),
        .win      (win),
        .lock     (lock),
        .lol      (lol),
        .preset   (preset),
        .cp_en    (cp_en),
        .band     (band),
        .nsel     (nsel),
        .icp      (icp)
    );

    // Read STATUS and mark an early exit of TRACK
    always @(posedge ref_clk or negedge en) begin
        if (!en) begin
            cal_fail   <= 1'b0;
            state1     <= 1'b0;
            state0     <= 1'b0;
            early_exit <= 1'b0;
        end else begin
            early_exit <= ctrl.state == 3'd6 && ctrl.track_exit && !ctrl.ring_dead;
            if (!cfg_we) begin
                cal_fail <= cfg_rdata[2];
                state1   <= cfg_rdata[7];
                state0   <= cfg_rdata[6];
            end
        end
    end

    assign {preset1, preset0} = preset;
    assign {band1, band0} = band;
    assign {nsel2, nsel1, nsel0} = nsel;
    assign {icp4, icp3, icp2, icp1, icp0} = icp;

endmodule
