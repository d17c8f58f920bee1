# REDMUL datasheet

REDMUL is a multiplying delay-locked loop (MDLL) clock IP on the SKY130 process at 1.8 V. It
multiplies a 25 to 100 MHz reference by 4, 5, 8, 10, 16 or 20 to a forwarded clock of 250 to 500 MHz
for a die-to-die link. It follows the reset-free anti-harmonic MDLL of "A Reset-Free Anti-Harmonic
Programmable MDLL-Based Frequency Multiplier" (Park, Kim and Kim). Once every N output cycles a
clean reference edge replaces the recirculating edge of a ring of current-starved inverters, and a
window-gated phase detector compares the two. A one-flop harmonic lock detector turns the detector's
outputs to UP whenever the ring is slow enough to sit on a harmonic, so that the loop does not
settle on one. Control logic on the reference clock starts the loop from a single enable, chooses
one of four bands of the line, and flags lock and loss of lock. You can change the reference or the
ratio while the IP runs, with no reset. No offset is trimmed.

## Block diagram

```
 ref_in ─┬─▶[refbuf]─ ref_clk ─────────────────────────────────────────────▶[logic: rtl/redmul_ctrl.sv]
         │       └─ refd ─▶ divn                                              sequencer, band search,
         └─▶[delay on vrq]                                                    lock/LOL, registers
              │ refm (quiet rail)                                               │ preset[1:0] band nsel
              ├───────────▶[mux_in: three states, hand-back on vreg]─A─┐
              │        en_ref, en_fb ▲            ▲ fb                  ▼
              │                      │            │    [vcdl: stops behind its tap]─taps─▶[mux_tap]─T─▶[inv]─ fb
              │    [divn: TSPC ÷N on fb's falls, park flop]◀─ fbv (ls)            │ T, Tb
              ▼                      │ win                          [ls]─ osc ─▶[obuf: duty loop]─▶ clk_out
          [pd: matched replica paths, PFD, HLD, steering, retiming]─ slow_q, lag_q, far_q ─▶ logic
              │ up, dn
          [cp: replica-biased, unit from vbn, 5-bit]─ vctrl ─[lpf: MIM, 2-bit preset]─▶[reg: cascoded
          [bias: beta multiplier, res_high_po, pre_lo/pre_v/pre_hi replicas]              native follower]─ vreg ─▶ ring
```

The ring (mux_in, vcdl, mux_tap and inv) runs on vreg, which a native NMOS follower (reg) takes from
the control voltage vctrl. The band code selects one of four taps of the line, and the line stops
behind the selected tap. The divider (divn) parks the ring after its Nth period and lets the
reference's edge into the input multiplexer. The detector (pd) sees both edges through replica paths
of that multiplexer, and its UP and DN pulses drive the charge pump (cp) into the MIM loop filter
(lpf). The filter can also be preset to one of three voltages from the bias block (pre_lo, pre_v and
pre_hi), which the logic uses while it searches for the band. The output buffer (obuf) corrects the
duty cycle of clk_out to 50% with a small loop of its own.

## Pins

The IP is delivered in two parts: the analog top `redmul_ana` (`ip/redmul_ana.spice`, every block as
transistors) and the control logic `redmul_ctrl` (`rtl/redmul_ctrl.sv`, synthesisable
SystemVerilog), which you take through your digital flow. Every signal is a CMOS level on vdd.

| Pin | Part | Dir | Width | Use |
|---|---|---|---|---|
| vdd, vss | both | supply | 1 each | 1.8 V supply and ground |
| ref_in | redmul_ana | in | 1 | Reference clock, 25 to 100 MHz |
| en | both | in | 1 | Enable, active high. Low turns the bias and regulator off, stops the ring and resets the logic with its registers |
| clk_out | redmul_ana | out | 1 | Forwarded clock, N times the reference, into your line driver's input |
| ref_clk | redmul_ana | out | 1 | Buffered reference. It clocks the logic, and the register port is synchronous to it |
| cfg_we | redmul_ctrl | in | 1 | Register write enable |
| cfg_addr | redmul_ctrl | in | 2 | Register address |
| cfg_wdata | redmul_ctrl | in | 8 | Write data |
| cfg_rdata | redmul_ctrl | out | 8 | Read data, combinational from cfg_addr |
| lock | redmul_ctrl | out | 1 | High while the logic is in LOCKED |
| lol | redmul_ctrl | out | 1 | Loss of lock, sticky until STATUS.lol is written with 1 |

You connect the two parts by these nets. The repository holds no netlist that joins them.

| Net | From | To | Width | Use |
|---|---|---|---|---|
| ref_clk | redmul_ana | redmul_ctrl | 1 | Logic clock |
| win | redmul_ana | redmul_ctrl | 1 | Divider's window, watched for a dead ring (asynchronous) |
| slow_q, lag_q, far_q | redmul_ana | redmul_ctrl | 1 each | Detector flags, retimed on the reference edge: harmonic or slow ring, sign of the last error, error over about 100 ps |
| preset0, preset1 | redmul_ctrl | redmul_ana | 2 | Filter preset: 00 released, 01 pre_lo, 10 pre_v, 11 pre_hi |
| cp_en | redmul_ctrl | redmul_ana | 1 | Pump and detector enable |
| band0, band1 | redmul_ctrl | redmul_ana | 2 | Band: 00 fastest (tap1) to 11 slowest (tap9) |
| nsel0 to nsel2 | redmul_ctrl | redmul_ana | 3 | N code, 0 to 5 for N = 4, 5, 8, 10, 16, 20 |
| icp0 to icp4 | redmul_ctrl | redmul_ana | 5 | Pump current code, about 5 µA a step at tt (the unit tracks the line's starve bias) |

The benches drive ref_in from a 50 Ω source with 200 ps edges and 50 fF at the pin, and load clk_out
with the kit's `sky130_fd_sc_hd__clkbuf_16`, which drives 1 pF and 30 fF of wire on a supply of its
own. They load ref_clk with 20 fF and each flag with 5 fF. Other loads and edges have not been
simulated.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | −40 to 125 °C |
| Reference | 25 to 100 MHz, 50% duty as characterised |
| Output | 250 to 500 MHz, N × reference |

The characterisation corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, kit resistors and capacitors
high) and ff (1.89 V, −40 °C, resistors and capacitors low). The range rows are also run at both
temperature ends and both supply ends at each process corner.

## Modes

Every pair whose product lies in 250 to 500 MHz is a mode. You select N with MODE[2:0].

| N | MODE[2:0] | Reference (MHz) | Output (MHz) | BRACKET settle (cycles) | ICP override range |
|---|---|---|---|---|---|
| 4 | 0 | 62.5 to 100 | 250 to 400 | 8 | 8 to 17 |
| 5 | 1 | 50 to 100 | 250 to 500 | 8 | 6 to 18 |
| 8 | 2 | 31.25 to 62.5 | 250 to 500 | 4 | 4 to 11 |
| 10 | 3 | 25 to 50 | 250 to 500 | 4 | 3 to 9 |
| 16 | 4 | 25 to 31.25 | 400 to 500 | 4 | 3 to 6 |
| 20 | 5 | 25 | 500 | 4 | 3 to 7 |

The logic picks the band from the output frequency and the corner, not from N. It has been recorded
at 500 MHz from 50 MHz only: the model bench's lock point lay in band 0 at tt and ss and in band 1
at ff (model bench runs build/h-model/full in `doc/noise.md`, schematic). Those are the schematic
line's bands. With the drawn line, band 0 at pre_hi runs 488.8 MHz at ss, so no band is found for
500 MHz there and the 500 MHz modes fail to calibrate (see Not characterised). The band for other
frequencies is not tabulated here. STATUS[5:4] reads the band in use.

## Programming

### Register port

The port is synchronous to ref_clk. cfg_we, cfg_addr and cfg_wdata are sampled on the rising edge of
ref_clk. The logic is timed for inputs that change no earlier than 0.3 ns and settle no later than
3.0 ns after that edge, at a 10 ns period. cfg_rdata has no read strobe: it follows cfg_addr through
combinational logic, timed for 3.0 ns of delay outside the IP. While en is low, and for two rising
edges of ref_clk after it rises, the logic is held in reset and ignores writes, so you should read
MODE back after writing it.

### Register map

| Addr | Register | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | MODE | read, write | 0x03 | [2:0] N code, 0 to 5 for N = 4, 5, 8, 10, 16, 20. Codes 6 and 7 are refused |
| 1 | BAND | read, write | 0x00 | [1:0] band override, [2] override enable |
| 2 | ICP | read, write | 0x00 | [4:0] pump code override, [7] override enable |
| 3 | STATUS | read, write 1 to clear | 0x00 | [0] lock, [1] lol, [2] cal_fail, [3] err, [5:4] band in use, [7:6] state: 0 OFF or BIAS, 1 calibrating, 2 TRACK, 3 LOCKED |

Unused bits read 0. A refused write leaves its register as it was and sets STATUS.err. The reset
MODE selects N = 10.

### What a write does

| Write | Effect |
|---|---|
| MODE, code 0 to 5, during OFF or BIAS | Taken. The start-up goes on and uses the new N |
| MODE, code 0 to 5, after BIAS | Taken, and the sequence restarts at PRESET. lock falls and lol stays low. Any such write restarts, even of the code already held |
| MODE, code 6 or 7 | Refused, STATUS.err set, no restart |
| MODE to an N for which the enabled ICP override is outside its range | MODE taken, the ICP override turned off, STATUS.err set |
| BAND | Taken. After BIAS the sequence restarts at PRESET as for MODE, whatever the value |
| ICP with [7] low | Taken, the override turned off. The pump follows the logic's table |
| ICP with [7] high and a code in the range of the current N | Taken at once, with no restart. The pump code is the written one in place of the table's |
| ICP with [7] high and any other code (0 included) | Refused, STATUS.err set |
| STATUS | A 1 in bit 1, 2 or 3 clears that bit. Nothing else changes |

With the band override on, the logic skips SEARCH and BRACKET's step to a neighbour, BRACKET only
finds the half of the band, and TRACK's early exit is off. The pump table is designed for the bands
that the logic chooses. In its design data (`model/fits`, schematic fits of the blocks of commit
504abb3) the lock points of a forced band had a loop gain g from 0.075 to 0.60 at ff, against the
0.1 to 0.4 that the table holds, so you should set the ICP override whenever you force a band.

### Relock and loss of lock

In LOCKED the logic declares loss of lock, sets STATUS.lol and restarts at PRESET when any of these
occurs:

- slow_q high in 2 of the last 8 cycles (a ring on a harmonic gives slow_q 1, 0, 1, 0),
- far_q high for 4 cycles running,
- no change of the window for 2 reference cycles (a dead ring, also watched in TRACK).

The logic is not told of a change of the reference alone. The loop follows a small one, and a larger
one ends lock this way (the relock bound allows 8 cycles for it). A change of N by a MODE write
restarts the sequence at once and does not set lol. When you change both N and the reference, the
relock counts from the later of the two. The relock sweep made them in both orders, 100 cycles
apart, and made reference moves 0.5 to 4 µs after a MODE write.

A pass fails when TRACK times out, meets a dead ring or leaves early, or when BRACKET would step off
band 0 or band 3. The sequencer then retries from PRESET with no limit on the number of tries.
STATUS.cal_fail is set by a step off an end band and by a second failed pass in a row, and it is
cleared at lock. It is a warning, not a stop: it is expected for a while when the reference and N
are changed one after the other.

## Start-up and relock timing

After en rises and the logic leaves reset, the sequencer runs these steps, one per reference cycle.

| State | Cycles | Preset | What happens |
|---|---|---|---|
| OFF | 1 | released | First cycle after reset |
| BIAS | 1,024 | pre_v | The regulator's filtered cascode gate settles (4 to 7 µs) |
| PRESET | 8 | pre_v | vctrl is set to pre_v |
| SEARCH | 12 | pre_v | Binary search over the two band bits, 2 settle cycles and 4 windows a bit |
| BRACKET | 24 (36 at N = 4, 5) | pre_lo, pre_v, pre_hi | The chosen band at each preset. A target outside the band moves one band and BRACKET runs once more |
| RECENTER | 8 | pre_v | vctrl is set back to pre_v |
| TRACK | up to 64 | released | Pump on. Lock after 16 cycles with slow_q and far_q low. Early exit to the neighbouring band from cycle 47 when the band cannot reach the target |
| LOCKED | | released | Pump on, loss of lock watched |

With no band step, TRACK begins 1,077 reference cycles after reset at N = 8 to 20 and 1,089 cycles
after it at N = 4 and 5, and lock rises 16 cycles into TRACK at the earliest. clk_out is not held
during start-up and runs at whatever frequency the band and preset give, so you should use it only
while lock is high.

The model bench takes lock as the first of ten cycles in a row that each hold N output periods in
one reference period, with errors within 5 ps of their mean, and the loop bench as the first cycle
from which every later cycle does so. The lock pin follows its own rule, 16 cycles of TRACK with
slow_q and far_q low, and its time has not been tabulated against these counts.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Cold start, en to lock at 100 MHz, N = 5, BIAS of 1,024 cycles (cycles) | none | 1,126 | 1,111 | 1,127 | RTL through d_cosim around the model fitted to the schematic, model bench, CI run of f3eb606 |
| Relock after a change within the mode table, worst (cycles) | ≤ 150 | 141 | 162, not met | 130 | as above |
| Changes tried | ≥ 30 | 56 | 54 | 63 | as above |
| Lock from pre_v in TRACK, settling run (cycles) | ≤ 50 | 15 | 15 | 20 | schematic with the ring and divider fitted and every other block as transistors, loop bench, CI run of f3eb606 |
| Lock from pre_v, whole transistor loop (cycles) | none | 17 | not run | not run | schematic, `make loop` (bench loop_whole) on a fresh clone of 1215ce6 |

The relock sweep changes N and the reference together between the eleven range-edge modes, doubles
the reference with no register write, moves targets to every band boundary and to the ends of a
band's span, lands changes in every state of a pass, and drifts the supply and temperature from one
end to the other (`doc/logic.rst`). The miss at ss is that drift from 1.71 V and 125 °C to 1.89 V
and −40 °C, which the bench models as a 19.5% faster reference on the model fitted at 1.71 V, so
that band 0 is asked for 597 MHz, above the top of its fitted span.

## Characterisation

The figures below are from transistor-level schematics with junction areas and estimated wire loads,
or from the behavioural model fitted to them at the same corner, as each row says. None is from an
extracted layout: the line is drawn, but the loop's benches still simulate its schematic. In the
CI run of f3eb606, 46 of the 50 rows that sign-off judged were met at every corner they are held at; the four
others stand in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Lowest frequency of the slowest band (MHz) | ≤ 250 | 83.1 to 94.6 | 78.7 to 85.1 | 83.2 to 96.3 | schematic, line bench at −40 and 125 °C and 1.71 and 1.89 V, CI run of f3eb606 |
| Highest frequency of the fastest band (MHz) | ≥ 500, own row ≥ 625 | 747.2 to 980.1 | 626.5 to 801.2 | 887.1 to 1,176.9 | as above |
| Least overlap of adjacent bands (%) | ≥ 10 | 95.8 to 140.4 | 76.7 to 124.1 | 130.8 to 183.2 | as above |
| Period error of the replaced cycle at clk_out, 500 MHz, N = 10 (ps) | ≤ 40, stretch 25 | 12.7 | 29.5 | 19.6 | schematic line (not extracted), loop bench transistor run, CI run of f3eb606 |
| Worst replaced-period error over the mode table (ps) | none | 43.6 | 66.8 | 21.8 | model estimate, model bench, CI run of f3eb606 |
| Duty cycle at clk_out, 500 MHz, 10 mismatch samples (%) | 47 to 53 | 49.49 to 50.48 | 49.44 to 50.56 | 49.56 to 50.43 | schematic, duty bench, CI run of f3eb606 |
| Integrated rms jitter, 10 kHz to 25 MHz, 500 MHz from 50 MHz (ps) | ≤ 12, stretch 9 | 1.57 | 1.43 | 1.16 | model estimate from simulated sensitivities and device noise, model bench, CI run of f3eb606 |
| Harmonic or false locks in 88 starts | 0 | 0 | 0 | 0 | model fitted to the schematic, model bench, CI run of f3eb606 |
| Loop bandwidth over the reference frequency, every mode | ≤ 0.1 | 0.064 | 0.051 | 0.053 | as above |
| Period jitter added at clk_out by 20 mV of supply ripple at 5 MHz, worse of N = 10 and 20 (ps p-p) | ≤ 12 | 3.92 | 10.25 | 4.69 | schematic, ripple bench, CI run of f3eb606 (N = 20 the worse at each corner) |
| Model against transistors, 100 ps phase step (% of the step) | ≤ 20 | 4.0 | 6.8 | 2.6 | loop bench, model fitted at the corner against the transistor run, CI run of f3eb606 |

The period error row holds at 500 MHz with N = 10. In other modes it has been estimated only on the
model, whose worst replaced period is 43.6 ps at tt and 66.8 ps at ss. The jitter figure excludes
the reference's own jitter. Its budget holds the ring's thermal and flicker noise, the regulator's
noise on vreg and the pump's noise, and leaves out the bias noise on the starve gates, the reference
path, the detector's timing noise and the output level shifter and buffer (`doc/noise.md`). Relock,
cold start and lock are in the section above, power and the logic's rows in their own sections.

The project's own design rows, which hold the blocks to the margins that the rows above need, gave
the following.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Preset intervals' least cover or overlap (MHz) | ≥ 0 | 35.8 to 57.7 | 28.9 to 62.8 | 21.4 to 48.8 | schematic, line bench at −40 and 125 °C and 1.71 and 1.89 V, CI run of f3eb606 |
| Ring running again after a band change (ns) | ≤ 20 | 3.3 to 4.8 | 3.3 to 4.3 | 2.1 to 3.5 | as above |
| vreg rejection at 5 MHz, presets and 500 MHz point (dB) | ≥ 51 | 56.8 | 57.7 | 54.7 | schematic, reg bench, CI run of f3eb606 |
| Worst period deviation at clk_out (ps) | ≤ 40 | 12.7 | 29.5 | 19.6 | schematic, loop bench transistor run, CI run of f3eb606 |
| Duty at clk_out in the loop, farthest from 50% (%) | 47 to 53 | 49.1 | 48.9 | 49.2 | as above |
| Window margins, least of park, entry and hand-back (ps) | ≥ 150 | 543 | 424 | 631 | as above |
| Count errors; steps corrected the wrong way | 0; 0 | 0; 0 | 0; 0 | 0; 0 | as above |
| refm at the mux from a 100 MHz reference: cycles missed; low before divn's guard ends (ps) | 0; ≥ 150 | 0; 1,232 to 1,794 | 0; 1,341 to 1,993 | 0; 1,132 to 1,620 | schematic, refpath bench at −40 and 125 °C and 1.71 and 1.89 V, CI run of f3eb606 |
| Injected edge's extra delay after a 400 ps longer park (ps) | −5 to 5 | −8.3, not met | −3.8 | −9.7, not met | schematic, loop bench park fit, CI run of f3eb606 |
| Model against transistors after the first cycle (% of the peak error) | ≤ 20 | 16.5 | 30.1, not met | 10.6 | loop bench, CI run of f3eb606 |
| Detector into pump, offset with mismatch, 10 samples (ps) | −15 to 15 | −78.5 to +41.0 | −107.7 to +34.1 | −61.3 to +27.1 | schematic, pdcp bench, CI run of f3eb606 |
| Detector dead zone (ps); detector gain (µA) | ≤ 5; ≥ 20 | 0.35; 47.6 | 0.01; 48.9 | 0.00; 47.4 | pdcp bench, CI run of f3eb606 |
| Window bench at tt: count errors; wrong-sign compares; slow and fast compares seen | 0; 0; ≥ 3, ≥ 3 | 0; 0; 7, 8 | not run | not run | schematic, window bench, CI run of f3eb606 |
| Loop gain g over every lock point | 0.1 to 0.4 | 0.112 to 0.298 | 0.115 to 0.278 | 0.158 to 0.277 | model fitted to the schematic, model_bw bench, CI run of f3eb606 |
| Worst start off its intended N·T/Tref in the false-lock sweep (%) | ≤ 2 | 0.07 | 0.25 | 0.09 | model bench, CI run of f3eb606 |

### Crossed corners

`make crossings` ran each block's shortest bench once at the corners that CI leaves out, on the
schematic (tree of commit 3b6df2a, `doc/crossings.md`). The line met its range rows at all four
corners where it ran.

| Corner | Lowest frequency (MHz) | Highest frequency (MHz) | Least overlap (%) | vreg rejection at 5 MHz (dB) | Duty at clk_out, nominal (%) |
|---|---|---|---|---|---|
| ss, −40 °C, 1.71 V | not run | not run | not run | no figure | 50.6 |
| ff, 125 °C, 1.71 V | not run | not run | not run | no figure | 50.16 |
| sf, 27 °C, 1.8 V | 73.9 | 923.9 | 210.6 | 56.3 | 50.17 |
| fs, 27 °C, 1.8 V | 103.0 | 776.1 | 83.3 | 52.2 | 50.13 |
| ss, 125 °C, 1.71 V, passives low | 84.9 | 629.7 | 81.2 | 50.1, under 51 | 49.96 |
| ff, −40 °C, 1.89 V, passives high | 102.0 | 1,221.5 | 189.9 | 54.5 | 50.23 |

The detector's dead zone (0 to 0.3 ps) and gain (29.7 to 77.2 µA) met their rows at all six
crossings. Its nominal offset there ran from −26.1 ps (ff, 125 °C) to +45.2 ps (ss, −40 °C).

The reference path from the pad to the mux (refpath bench, 100 MHz reference) runs in CI at both
temperature and supply ends of tt, ss and ff, which hold ss at −40 °C and ff at 125 °C, both at
1.71 V. At sf and fs (27 °C, 1.8 V), ss with passives low and ff with passives high it also met its
rows: refm followed every cycle and had fallen 1,132 to 1,992 ps before divn's guard ended
(`signoff sim tb/crossings.toml refpath` on 1308476, schematic, not yet in `doc/crossings.md`).

## Power

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Supply power of redmul_ana at 500 MHz, N = 10, in lock (mW) | ≤ 14 at tt | 1.65 | 1.67 | 1.84 | schematic, loop bench transistor run, CI run of f3eb606 |

The figure covers every analog block, the output buffer included. It excludes the line driver, which
the bench runs on a supply of its own, and the logic, which is not in the transistor deck. The
logic's power and the power with en low have not been measured.

## Area

Only the delay line is drawn: mux_in, vcdl, mux_tap and inv in one row of gate cells, by the Magic
script `layout/line.tcl` (`doc/layout.md`). Its bounding box is 2,206 µm² (99.6 by 22.1 µm). It has
no DRC error in Magic's full deck or the kit's KLayout deck, and netgen matches it to its schematic,
in `signoff run signoff/line.toml` in the CI run of f3eb606. The other analog blocks are not drawn
and the routed logic's area is not reported, so no area is given for the whole IP.

The drawn line, extracted with capacitance only and run alone with band 00 at the top of vctrl,
reaches 810.8 MHz at tt, 592.3 MHz at ss and 1,133.1 MHz at ff, 0.87 to 0.88 of its own bare
schematic. With vctrl on the bias block's pre_hi it runs 641.7, 488.8 and 841.1 MHz, under 500 MHz
at ss (its own row, pending).

## Logic

| Figure | Limit | Value | Source, run |
|---|---|---|---|
| Logic bench checks; failures | ≥ 40; 0 | 183; 0 | RTL, logic bench, CI run of f3eb606 |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus, logic_reset bench, CI run of f3eb606 |
| Setup slack at the slow corner (ns) | ≥ 0 | 0.911 | routed and extracted logic, logic_flow bench, CI run of f3eb606 |
| Hold slack at the fast corner (ns) | ≥ 0 | 0.071 | as above |
| Timing derate (%) | ≥ 5 | 5 | as above |
| Routing DRC, antenna and unrouted-net violations | 0 | 0 | as above |

The logic bench's loop runs on the seed model with hand-set typical parameters, never fitted to the
transistors, so its checks show the sequencer's decisions and not the loop's timing. The logic_flow
bench takes `rtl/redmul_ctrl.sv` through the stock OpenROAD flow on sky130hd (`flow/`), routes it,
and times it with the kit's `ss_100C_1v60` Liberty (slow) and `ff_n40C_1v95` Liberty (fast), with
ref_clk at 10 ns and a 5% derate on every cell and net delay. The worst setup path is the register
read, cfg_addr to cfg_rdata, between the two 3 ns port budgets.

## Plots

- [`plots/tuning_tt_125C_1v71.png`](plots/tuning_tt_125C_1v71.png): output frequency of each band
  against vctrl at tt, 125 °C and 1.71 V (schematic, line bench, CI run of 564bcd1, before the
  line was made to stop behind its tap).
- [`plots/lock_whole_tt.png`](plots/lock_whole_tt.png): the whole transistor loop at tt locking
  from pre_v at 500 MHz with N = 10 (schematic, `make loop` on a fresh clone of 1215ce6).
- [`plots/lock_tt.png`](plots/lock_tt.png): the loop bench's settling run from pre_v and its
  transistor run's response to a 100 ps reference step at tt (schematic, loop bench, CI run of
  f3eb606).
- [`plots/phase_noise_tt.png`](plots/phase_noise_tt.png): phase noise at 500 MHz from 50 MHz by
  source, a model estimate from simulated sensitivities and device noise (noise bench at tt, run
  build/h-noise/tt7, g = 0.3, schematic). Its total of 2.42 ps is from that earlier budget and
  not from the CI run of f3eb606 (1.57 ps at tt).
- [`plots/line_layout.png`](plots/line_layout.png): the drawn delay line, from its GDS.

## Not characterised

The rows and parts below are not met or not measured. The sign-off rows and parts among them stand
in `signoff/pending` with their reasons, and no release is cut while one does. The others are
figures that no row holds yet.

| Row or part | Status and best figure | Run |
|---|---|---|
| Relock within 150 cycles | Not met at ss: 162 cycles on the drift from 1.71 V and 125 °C to 1.89 V and −40 °C. Met at tt (141) and ff (130) | model bench, CI run of f3eb606 |
| Drawn line in the loop, period error with the line extracted | Not done. The loop, window, duty, ripple and line benches simulate the schematic line. The drawn line alone reaches 810.8, 592.3 and 1,133.1 MHz at tt, ss and ff at the top of vctrl; at pre_hi 488.8 MHz at ss, under 500 (its own row, not met). With the drawn line, band 0 therefore reads slow at pre_hi at ss, BRACKET fails off band 0, and the 500 MHz modes (N = 5 at 100 MHz, 8 at 62.5, 10 at 50, 16 at 31.25 and 20 at 25 MHz) do not lock at the slow corner: failing | line_alone and line_pre_hi benches, `signoff run signoff/line.toml`, CI run of f3eb606 |
| Period error stretch (25 ps) | Missed at ss: 29.5 ps. A stretch row gates nothing | loop bench, CI run of f3eb606 |
| Detector offset with mismatch (±15 ps) | Not met: −107.7 to +41.0 ps over the three corners, 19 of 30 samples outside. The repaired pump is not in the tree | pdcp bench, CI run of f3eb606 |
| Detector offset at the temperature and supply ends | Row not written | none |
| Park memory (±5 ps) | Not met at tt (−8.3 ps) and ff (−9.7 ps), met at ss (−3.8 ps). vreg rises while the ring stays parked longer, so the injected edge comes early | loop bench park fit, CI run of f3eb606 |
| Model agreement after the first cycle (20%) | Not met at ss: 30.1%. 16.5% at tt, 10.6% at ff | loop bench, CI run of f3eb606 |
| Crossed corners | 12 of 46 runs failed: the reg bench gave no figure at ss −40 °C and at ff 125 °C 1.71 V, and 50.1 dB at ss with passives low. pd and cp stopped at ss −40 °C and cp at ff with passives high. The obuf bench lacked its block's include at every crossing | `make crossings`, tree of 3b6df2a |
| clk_out duty after a restart | After a park the first periods run 69% (tt), 79% (ss) and 63% (ff) and stay outside 47 to 53% for 69, 81 and 57 ns. The fix needs a signal from the logic and is not built | obuf_start bench, schematic |
| Duty correction range at ff | +100 ps of skew at osc settles at 51.6% | obuf_skew bench, schematic |
| Duty in the loop at 250 and 400 MHz | Not measured | none |
| Logic with the analog top on transistors | Never simulated together. Cold start, relock and the band search are model figures | none |
| Calibration retries | The cal_fail retries were not exercised in the model's relock runs | model bench |
| Drift runs at ss | The calibration at the cold end and the drift from hot to cold did not lock, both modelled as a faster reference on the model fitted at 1.71 V | model relock drift runs |
| Whole false-lock grid (`make sweeps`) | Not run: starts at 2.03 and 3.03 Tref and references of 25 and 75% duty | none |
| Logic timing at 125 °C and 1.71 V | The kit has no Liberty at 125 °C, so the slow corner is 100 °C at 1.60 V | logic_flow bench |
| Logic LVS | Not run: the stock flow's LVS step fails with this install | logic_flow bench |
| Logic power, power with en low | Not measured | none |
| Whole-IP layout and area | Not drawn | none |

The model and the benches have these known limits, each listed in `signoff/pending`:

- The false-lock sweep's copy of the TRACK rules does not hold TRACK's early exit.
- The model's window-path fits take the reference-to-A delay at a park of about 4 ns, while at
  lock the ring parks about 390 ps, where that delay is 43 ps longer at tt.
- The model's pump fit does not follow the transistor pump's charge per pulse, which drifts over
  five pulses at ss (51 to 84 fC at code 14 at 0.6 V).
- The output buffer's averaging node is set in DC only through the kit's xhigh_po resistors, so an
  operating point can find a false solution. The loop and ripple decks hold that node at mid-rail
  for the operating point, and the duty and obuf benches do not.
