# Andante-Harvest

The datasheet for chip teams that integrate the macro is [doc/datasheet.md](doc/datasheet.md).

Andante-Harvest is an 868 MHz RF-to-DC harvesting hard macro on IHP SG13G2 for a battery-free
sensor microcontroller. It charges the MCU's storage rail VSTORE (1.6 to 2.4 V) from RF that
reaches it through a board L-match, and it picks its own rectifier stage count (6, 4 or 3). A
six-stage Dickson of lv pMOS diodes feeds VSTORE through hv tap switches. A small two-stage
monitor rectifier on the same RF pin gives VMON, a received-power indicator, which a nano-power
comparator holds against two thresholds from the MCU, and a clocked FSM moves the stage count.
The tracking scheme follows La Rosa et al., "High-Efficiency Reconfigurable CMOS RF-to-DC
Converter System for Ultra-Low-Power Wireless Sensor Nodes with Efficient MPPT Circuitry"
(Chips, 2024), sections 3.2 to 3.6.

The rectifier core (rect_core: the Dickson chain, tap switches, clamp and max_select) is drawn by
`layout/rect_core.py` and simulated from its extraction; every other block is a transistor
schematic. Each block is checked at the three corners of the specification and at both ends of
the VSTORE range. A Verilog-A model of the macro behind its L-match (`model/harvester.va`) is
fitted to block runs at each corner and gives the PCE curves and a charge record.

![rect_core layout](doc/rect_core_layout.png)

The drawn core (`make layout`, plotted by `layout/plot.py`): six stages along the RF line at the
top, the pump capacitors above and below them, the two three-stage halves mirrored about the
split switch in the middle, the tap switches on the VSTORE bus below, and the clamp and max_select
at the T6 end (bottom right) in their own guard rings.

## Block diagram

```
            board                 macro (harvester)
 50 ohm  +---------+ RF  +----------------------- rect_core -------------------------+
 port -->| L-match |--+->| dickson6: stages 1-3 | split | stage 4 | release | 5-6    |
         | Q_L=30  |  |  |   taps T3 T4 T6, B3 grounded in 3 stages                  |
         +---------+  |  | tap_switch x3 -> VSTORE, clamp T6 -> VSTORE, max_select  |
                      |  +-----------------------------------------------------------+
                      +-> monitor: 2 stages, hold cap, bleed switched with the setting --VMON--+
                                                                                               v
   VTH_LO, VTH_HI --> thr_mux --VTHS--> comparator (on VSTORE) --CS--> stage_fsm (VDD, gated clock)
   IBIAS 5 nA --> bias --NB--> comparator, monitor bleed                   | EN6 EN4 EN3 THSEL
                              level_shift x5 (VDD -> VMAX) <---------------+
```

## Results

rect_core is simulated from its extraction (capacitance only, fingers joined) in every row below;
the other blocks are their schematics (the monitor, bias, comparator, threshold mux, level
shifters and split_drive), and the state logic runs in d_cosim. Each figure names its run, all
made on 2026-12-23/24 on the present circuits (`spice/` and the drawn core):

- **S**: `signoff sim signoff/harvester.toml BENCH --corner CORNER` for each bench and corner
  (stress and clamp on 2026-12-23 at about 23:00; sens, startup on 2026-12-23; system, hold, trip,
  power, wake and pce on 2026-12-24; pce at -10 dBm for tt and fast_hot in a second run,
  `--at prf_dbm=-10`, after the first outran its limit). `results/function_corners.md` keeps the system runs.
  The sens and stress runs came before make thresholds of 2026-12-24 rewrote `benches/thresholds.inc`,
  which both include for the comparator's levels; each holds its settings, except the stress
  sequence, whose switch order the FSM sets.
- **W**: the wake and power rows of CI of b84ee13 (`.ci/run` on a clean clone, 2026-12-24), the first
  with the board's bias source as a bounded law (`benches/board.inc`, `doc/design_notes.md`); the
  same figures came from `signoff sim signoff/harvester.toml wake --corner tt,slow_cold,fast_hot` and
  `power --corner tt` on the same tree. The trip rows at tt and slow_cold read the same with the old
  compliance diode and the new source, whose current is saturated there; the fast_hot trip figures (M)
  were made with the diode. CI of 6eef7b4 gave every other row with the figures of S.
- **K**: `signoff run signoff/core.toml` (DRC, LVS and the core row), 2026-12-23 on 85dc2ff; the core's
  layout and schematic have not changed since. It ended in SIGNOFF PASS.
- **F**: `signoff sim signoff/harvester.toml flow`, 2026-12-24.
- **M**: `python3 -m tools.mismatch` (make mismatch), 2026-12-24: the trip rows' 30 samples at slow_cold and
  fast_hot, and 30 samples of VMON in four stages at each typical crossover (`results/mismatch.md`).
  VMON's 3 sigma is 0.35 dB of input power at the low crossover and 0.37 dB at the high one, and
  0.39 and 0.40 dB with the trip error added (tt, 500 nA, VSTORE 2.0 V, extracted core).
- **L**: `signoff sim signoff/harvester.toml logic`, 2026-12-24 (the logic testbench below).
- **V**: `signoff sim signoff/harvester.toml model --corner CORNER -j 2`, one corner at a time, 2026-12-24
  (`results/model_bench.md` keeps what each run printed).

VSTORE is 2.0 V unless the row names it; rows that the specification sets at one VSTORE, or at
both ends, were run there only, and no row was run at other VSTORE values.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| sensitivity_m14dbm, VSTORE 1.6 V, six stages | at least 0.5 uW | 5.126 uW (drift 0.13 %) | 2.448 uW (0.89 %) | 8.348 uW (0.03 %) | S |
| sensitivity_m17dbm (stretch) | at least 0.5 uW | 0.557 uW (2.31 %) | -0.030 uW (2.78 %), missed | 2.570 uW (0.12 %) | S |
| pce_m10dbm, tracked setting (worse start) | at least 15 % | 24.97 % (4 stages, drift 0.08 %) | 21.15 % (3 stages, 0.08 %) | 31.13 % (4 stages, 0.13 %) | S |
| pce_m10dbm_typ30 (stretch, tt) | at least 30 % | 24.97 %, missed | | | S |
| tracking_gain_m6dbm | at least 3 points | 12.92 points | 11.62 points | 14.38 points | S |
| active_power (tt) | at most 100 nW | 89.50 nW | | | W |
| pd_power (tt) | at most 10 nW | 9.61 nW (follows the operating point, `doc/design_notes.md`) | | | W |
| trip_error_lo, 3 sigma of 30 samples, rising edge of CS | within 50 mV | -15.15 mV (also in CI of c439d6e, with the trip bench's longer ramps) | 15.58 mV (M) | -15.84 mV (M) | S, M |
| trip_error_hi, 3 sigma of 30 samples, rising edge of CS | within 50 mV | 15.45 mV (also in CI of c439d6e) | 16.12 mV (M) | -15.09 mV (M) | S, M |
| wakeup | at most 50 us | 24.62 us | 26.53 us | 20.04 us | W |
| function_tt | 4 windows | 4 (6, 4, 3, 6) | | | S |
| function_corners, VSTORE 1.6 V | 4 windows | 3 (6, 3, 3, 6), missed; 4 in S | 1 (3, 6, 3, 4), missed; 2 in S | 3 (6, 6, 3, 6), missed | CI of b84ee13, S |
| function_corners, VSTORE 2.4 V | 4 windows | 4 (6, 4, 3, 6) | 4 (6, 4, 3, 6) | 4 (6, 4, 3, 6) | S |
| vmax_startup | at most 100 mV | 0.001 mV | 1.73 mV | 0.011 mV | S |
| clamp_0dbm (project), four stages, 0 dBm, VSTORE 2.0 and 2.4 V | at most 3.3 V | 2.59, 2.99 V | 2.71, 3.11 V | 2.46, 2.86 V | S |
| vmax_hold (project), every setting, 0 dBm, VSTORE 2.0 and 2.4 V | at most 100 mV | 85.6 mV (six stages, 2.0 V) | 89.5 mV | 84.5 mV | S |
| hold (project, tt), 4 cases | at most 1 change | 0, 0, 0, 0 | | | S |
| stress_lv_vds, stress_lv_vgs (project), 0 dBm, VSTORE 2.4 V | at most 1.5 V | 1.822 V, missed | 1.872 V, missed | 1.782 V, missed | S |
| stress_hv_vds (project) | at most 3.3 V | 3.265 V | 3.287 V | 3.239 V | S |
| stress_hv_vgs (project) | at most 3.3 V | 3.250 V | 3.267 V | 3.226 V | S |
| core_pce_m10dbm (core alone, three stages) | at least 15 % | 22.12 % (drift 0.011 %) | 15.45 % (0.025 %) | 30.32 % (0.008 %) | K |
| core DRC (kit deck), LVS | clean | clean, match | | | K |
| flow_violations, flow_setup_slack, flow_hold_slack | 0; at least 0 ns | 0; 5085.1 ns; 0.133 ns | | | F |
| logic_bench (no corner) | at most 0 failures | 0 | | | L |
| model_agreement, model's tracked PCE at -10 dBm less the transistors' | within 3 points | -0.40 points (model 24.56 %, four stages; transistors 24.97 %, four stages) | -0.35 points (20.80 %, three stages; 21.15 %, three stages) | -0.53 points (30.60 %, four stages; 31.13 %, four stages) | V |

The stress figures are the worst of cases 6, 4, 3 and the sequence 6, 4, 3, 4, 6. The pce bench
decides the setting at 500 nA from S6 and from S3 and reports the worse start; at -10 dBm, tt and
fast_hot, the S6 start holds four stages (design review E6). The trip rows at slow_cold and
fast_hot, which CI runs at tt only, come from M. The comparator's hysteresis puts the falling edge
of CS lower than the rising edge, and decisions against VTH_HI are taken on the falling edge (CS is
already high when THSEL selects VTH_HI); no bench here measures that edge. Every row that misses,
and every part not built, is in `signoff/pending`, which CI prints; only SIGNOFF PASS is signed off.

Recorded runs outside CI: `results/thresholds.csv` (make thresholds), `results/monitor_5n.md`
(make monitor5n), `results/crossings.md` (make crossings), `results/mismatch.md` (make mismatch),
`results/stress_attempts.md`, `results/thresholds_attempts.md` and
`results/function_corners_attempts.md` (the attempts at each missed figure; those at
function_corners ran with the bias input starved at VSTORE 1.6 V and do not count),
`results/function_corners.md`, `results/model.md` (the model's sweeps and charge record, below),
`results/wake_blank.txt` (PD falling 1 dB below the low crossover at 5 nA, slow_cold: the code held
six stages, and the first sample that the FSM used came 6 us after CS had fallen; 2026-12-24),
and the first cut's `results/r1_tapped_three_stage.txt` and `results/r2_well_tie.txt`.

## Tools and set-up

The project needs `signoff`, the machine's sign-off command (`signoff help`). It runs the
benches of `signoff/harvester.toml` at the corners of `signoff/harvester.limits.toml`, the
specification's locked rows, and its last line gives the verdict. Only SIGNOFF PASS is signed
off: SIGNOFF OPEN means that everything that failed is on `signoff/pending`. Besides it, the
flow uses ngspice 45 with the kit's OSDI models, OpenVAF, Yosys with read_slang, Icarus Verilog and
Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`). The kit is
`$PDK_ROOT/ihp-sg13g2`.

| Command | What it does |
|---|---|
| `make sim` | builds the FSM and runs the whole-circuit bench at tt, printing the stage count at the end of each 3 us window (`stages_w1` to `stages_w4`) |
| `make test` | runs pytest, then `signoff run signoff/harvester.toml` and `signoff run signoff/core.toml` (DRC, LVS and the core row on the drawn core) |
| `make layout` | draws rect_core with `$PYTHON_EXE layout/rect_core.py` into `build/layout/rect_core.gds` |
| `make extracted` | extracts it with `signoff extract` (Magic, capacitance only) and joins each device's fingers (`tools/merge_fingers.py`) |
| `make thresholds` | typical PCE sweeps and crossovers on the extracted core, VMON at both biases; writes `benches/thresholds.inc` and `results/` (the run of 2026-12-23/24 took 87 minutes on seven cores; not part of CI) |
| `make monitor5n` | VMON at 5 nA, 0 and 70 C, at the ends of the VSTORE range, against make thresholds' 27 C levels (`results/monitor_5n.md`; not part of CI) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`results/crossings.md`; not part of CI) |
| `make mismatch` | trip rows at slow_cold and fast_hot and VMON at each crossover, 30 samples each (`results/mismatch.md`; not part of CI) |
| `make model` | compiles `model/harvester.va` with OpenVAF into `build/model/harvester.osdi` (part of `make all`) |
| `make model-sweeps` | fits the model at tt and runs it from -22 to 0 dBm and through a charge record (`results/model.md`, `doc/model_pce.png`, `doc/model_charge.png`; not part of CI) |
| `.ci/run` | what CI runs: installs, builds from source, `make test`, then prints the CPU table and `signoff/pending` |

## Pins

| Pin | Dir | Domain | Function |
|---|---|---|---|
| RF | in | RF | from the L-match; the rectifiers are always connected |
| VSTORE | inout | 1.6 to 2.4 V | storage rail; harvested charge goes here, the comparator and bias run from it |
| VDD | supply | 1.08 to 1.32 V | logic rail (FSM, level-shifter inputs, comparator output stage) |
| VSS | supply | 0 V | ground and substrate |
| IBIAS | in | VSTORE | 5 nA reference current sunk by the macro, blocked with PD high |
| VTH_LO, VTH_HI | in | analog | thresholds from the MCU, set for the present VSTORE (below) |
| CLK | in | VDD | 32.768 kHz |
| PD | in | VDD | high is power-down |
| RST_N | in | VDD | low is reset |
| VMON | out | analog | monitor voltage, high impedance |
| STAGES_1, STAGES_0 | out | VDD | 00 six stages, 01 four, 10 three |

## Operation

The MCU sets the two thresholds for the present VSTORE. LO is VMON in four stages at the typical
low crossover (four beat six) and HI is VMON in three stages at the high crossover (three beat
four), each fitted as a straight line in VSTORE through the three swept points. They come from
`make thresholds` on the extracted core (`results/thresholds.csv`, 2026-12-24; the generated
`benches/thresholds.inc` says so), which simulates VMON at both biases:

| Bias | VTH_LO (V) | VTH_HI (V) |
|---|---|---|
| 5 nA (product) | 0.4362 + 0.6443 VSTORE | 0.3499 + 0.7823 VSTORE |
| 500 nA (whole-circuit bench only) | -0.2509 + 0.6364 VSTORE | -0.3702 + 0.7702 VSTORE |

| VSTORE | Low crossover | High crossover | LO, HI at 5 nA | Jumps at 5 nA (low, high) | Spacing at 5 nA | LO, HI at 500 nA | Jumps at 500 nA | Spacing at 500 nA | Mid level (500 nA bench) |
|---|---|---|---|---|---|---|---|---|---|
| 1.6 V | -12.87 dBm | -12.53 dBm | 1.464, 1.602 V | -5.4, +107.1 mV | 138 mV | 0.764, 0.863 V | +8.2, +67.7 mV | 98 mV | -12.27 dBm |
| 2.0 V | -11.57 dBm | -11.34 dBm | 1.730, 1.914 V | +8.6, +163.4 mV | 183 mV | 1.028, 1.169 V | +17.3, +121.8 mV | 141 mV | -10.62 dBm |
| 2.4 V | -10.53 dBm | -10.20 dBm | 1.980, 2.228 V | +15.6, +219.5 mV | 248 mV | 1.273, 1.479 V | +19.6, +176.9 mV | 205 mV | -9.21 dBm |

The low jump is VMON in four stages less VMON in six at the low crossover, and the high jump VMON in
three less VMON in four at the high one; a positive jump is hysteresis, and it must stay below the
spacing HI - LO. Every jump does so except the low jump at VSTORE 1.6 V and 5 nA, which is -5.4 mV,
about 0.06 dB of negative hysteresis at VMON's 90 mV/dB there: in that narrow band of power the
code can alternate between six and four stages. make thresholds exits with that failure (kept in
`benches/thresholds.inc`); it is open in `signoff/pending`. The 5 nA runs still moved by up to
0.94 mV/us at their ends. Because HI is read in three stages, decisions on falling power are taken
at the crossovers and those on rising power come late by the jumps. The whole-circuit bench's mid
level lies in the band where four stages are reached from six and held.

The FSM has four states. State and THSEL change on the rising clock edge, and CS is sampled on
the falling edge. The first sample after any change of THSEL or setting is ignored, so every
decision has had 1.5 periods to settle. Reset, and PD, put the FSM in S6 through the flops'
asynchronous reset, and it holds S6 for two rising edges after either is released. With PD high
the clock is gated off (sg13g2_lgcp_1), the bias input is blocked, the comparator and the bleed
are off and the level shifters keep the T6 switch on, so only the passive rectifiers act.

| State | Stages | Threshold | CS = 1 | CS = 0 |
|---|---|---|---|---|
| S6 | 6 | LO | S4H | S6 |
| S4H | 4 | HI | S3 | S4L |
| S3 | 3 | HI | S3 | S4L |
| S4L | 4 | LO | S4H | S6 |

Each change between four and three stages passes through one clock with the T3 and T6 taps on and
the T4 tap off (split open, ground switch open), so no path joins VSTORE to VSS and B3 follows the
upper half down instead of being pulled to VSS under a charged stage 4; split_drive lets the split
close only once the ground switch is off. After reset or PD the first two rising edges make no
decision (BLANK_EDGES), which covers the comparator's wake-up and VMON's fall from its unbled level.

The main chain holds the RF amplitude near VSTORE/2N plus a diode drop, so at equal power VMON
would read higher with fewer stages. In six stages the monitor's lowest diode returns to the
chain's node N1 rather than to ground, which lifts VMON in six stages by N1's level (about VSTORE/6); its
bleed is two bias copies in six and four stages and two and a half in three.

## Logic testbench

The logic bench (`bash tb/run.sh`, the `logic` bench of `signoff/harvester.toml`) runs `make rtl
cosim` and then two Icarus testbenches, each on `rtl/stage_fsm.sv` and on the flat gate netlist
`build/stage_fsm_flat.v` that the whole-circuit run uses. The clock gate's model comes from
`benches/stage_fsm_cosim.v` in both. It prints one line per run and `failures = N`, the sum. It
exits non-zero when a compile or a run fails or a run prints no count, and the testbenches print
their count only once every case has run. `tests/test_logic_bench.py` runs the script on copies
with a testbench that prints no count, two counts, stops or does not compile, and with RTL that
does not synthesise, and expects each to fail without a count.

`tb/stage_fsm_tb.sv` drives stage_fsm through a model of the analog side at VSTORE 2.0 V and 5 nA:

- VMON in four stages crosses VTH_LO (1.730 V) at -11.57 dBm and rises 90 mV/dB. Six stages read
  8.6 mV lower and three stages 163.4 mV higher, and VTH_HI is 1.914 V (the 5 nA row of the
  threshold table above).
- The comparator has 5 mV of hysteresis and a transport delay of 10 us, or 25 and 40 us in the
  late cases. With PD high its output is low, and for 30 us after PD falls it answers high, the
  plan's wake-up target. VMON carries 0.3 V of unbled excess in power-down, which falls at
  10 mV/us.

Every output is compared an eighth of a period after each clock edge, and 10 ns after each change of
PD or RST_N, with `tb/stage_reference.sv`, a cycle model written from the state table and the
rules of the Operation section. Since both see the comparator that the design drives, the
comparison stops at the first mismatch in a case and resumes after the next reset. Independent
of the reference, we check that:

- outputs change only at a rising edge of the gated clock, or when reset or PD is asserted;
- the gated clock never rises with PD high;
- a decision (a change of STAGES or THSEL) never uses a sample taken less than the comparator's
  delay after the last change of the switch drive or THSEL, or less than 30 us after PD fell;
- the switch drive is always one of the five legal codes below, and from one rising edge to the
  next it changes only along the arrows 6 to 4, 4 to 6, 4 to the step into three, that step to
  3, 3 to the step out of three, and that step to 4. Each step lasts exactly one clock. In reset
  and power-down the drive is the six-stage code.

A run also fails unless it has made every one of those six drive changes and each of the six
state changes of the table that show on STAGES and THSEL at least once.

| Code | EN6 | EN4 | EN3 | ES | EG |
|---|---|---|---|---|---|
| 6 | 1 | 0 | 0 | 0 | 0 |
| 4 | 0 | 1 | 0 | 0 | 0 |
| step into three | 0 | 0 | 1 | 1 | 0 |
| 3 | 0 | 0 | 1 | 1 | 1 |
| step out of three | 0 | 0 | 1 | 0 | 0 |

So EN4 is never high with EN3, the ground switch closes a clock after the split opens, and the T4
tap closes a clock after the ground switch opens and the split closes. The order of ES and EG
within that edge is left to split_drive.

| Case | What it runs | Pass condition |
|---|---|---|
| whole_circuit | -14, -10.5, -6 and -14 dBm, six clocks each | STAGES 6, 4, 3, 6 at the window ends |
| hold_from_six, hold_from_three | constant power at -11.62, -11.58, -11.50, -11.43, -11.40, -11.35, -9.52 and -9.47 dBm, reached from reset at -14 dBm and from three stages | after 12 clocks, 24 clocks without a change of STAGES (S4H and S4L may alternate) |
| late_comparator | comparator delay 25 and 40 us: the whole-circuit sequence with ten-clock windows, then -10.5 and -11.40 dBm held | as above, with the stale-sample rule |
| reset_in, pd_in | reset or PD in S6, S4H, S3, S4L and in both steps, at phases from 0.125 to 0.85 of a period, held three clocks with the comparator stuck high, then released at another phase with the power at -6 dBm | S6 at once, S6 at the first two rising edges after release, S4H at the third |
| blanking_reset, blanking_pd | release at phases 0.125, 0.4, 0.6 and 0.85 of a period at -6 dBm | as above |

`tb/stage_fsm_reset_tb.sv` is the reset test. Two copies of stage_fsm start with their flops
unknown and the clock running; the test fails unless their outputs read X before the first clear.
One copy is then cleared by RST_N and the other by PD, and a fixed-seed LFSR drives CS for 40
clocks. Then the controls are swapped, and at the end both are applied together. After the first
clear every output of both copies is checked every sixteenth of a period, and any X or Z fails.

The run of 2026-12-24 (`signoff sim signoff/harvester.toml logic`) gave 0 failures on the RTL and
on the netlist, with 39 cases, 2497 comparisons and 260 decisions in each run of the testbench.
The planted fault `tests/faults/logic_stale_threshold_sample.patch` leaves THSEL out of the
stale-sample flag. On a patched copy the same command gave 90 failures, 45 on each view in 11 of
the 39 cases, among them decisions in the late cases that used a sample 15.3 us old against a
25 us comparator.

Note that two blanked edges leave at least 1.5 periods (45.8 us) between PD falling and the first
sample used. This covers the wake-up measured by the wake bench (at most 24.70 us), but not a
wake-up near the specification's 50 us.

## Model

`model/harvester.va` is a Verilog-A model of the macro behind its board L-match, compiled by
OpenVAF (`make model`, into `build/model/harvester.osdi`) and run in ngspice. It uses continuous-time
constructs only. Its pins are inputs and outputs of a DC view:

| Pin | Dir | Meaning |
|---|---|---|
| PRF | in | available power at the 50 Ohm port, in dBm as a voltage |
| STAGES | in | setting, 6, 4 or 3 as a voltage |
| VSTORE | inout | storage rail; the model sinks the chain's output current into it |
| VMON | out | monitor voltage, with its bleed and output resistance |
| VRF | out | fundamental RF amplitude at the macro's pin (readout) |

The equations follow the circuit:

- An internal node holds the RF amplitude at the pin. It is the amplitude at which the source EMF,
  through 50 Ohm, the 67 nH coil with its Q = 30 loss and the 0.24 pF shunt of `benches/board.inc`,
  meets the macro's load: the rectifier's input capacitance (cin), the chain's in-phase RF current,
  a shunt loss for each setting (gshunt6, gshunt4, gshunt3) and the monitor's draw.
- Each Dickson stage lifts by twice the pumped amplitude (kpump times the pin amplitude) less two
  diode turn-on drops (von), and the chain's load line runs through N stages of pump resistance
  (rpump). Three stages are the two halves in parallel. A weak-inversion tail (slope 1.5) takes the
  place of the knee below turn-on. The chain takes 2 N kpump times the amplitude times its output
  current from RF.
- The monitor is a two-stage rectifier of the same amplitude into its bleed (two bias copies, two
  and a half in three stages), with the chain's node N1 under it in six stages. N1 sits at kfirst
  times VSTORE, about 0.19 rather than 1/6, because the first stage's input is VSS. Its four
  diodes in weak inversion (kmon, ismon, nmon) set VMON and its output resistance, 4 nmon Vt over
  the bleed current. It rectifies the peak, which the chain's current pulses flatten by a third
  harmonic across the shunt capacitance (kthird).

Twelve parameters are fitted at each corner by the model bench (`tools/model_bench.py`, with the
equations repeated in `tools/model_fit.py`, which `tests/test_model_twin.py` holds to the compiled
model):

- harvester_analog on the extracted core at 5 nA, in four and three stages at -12 and -8 dBm and in
  six stages at -12 dBm: PCE and the RF pin's first and third harmonics (kpump, von, rpump, cin,
  gshunt6, gshunt4, gshunt3, kthird), and N1 in six stages (kfirst);
- the monitor alone in four stages, driven at 0.6, 0.75 and 0.9 V through 10 Ohm, with the bias
  cell at 50 and 500 nA (kmon, ismon, nmon).

No fit point lies at -10 dBm. The bench then decides the model's setting as the pce bench does
(500 nA VMON against the 500 nA pair, from S6 and from S3, the worse start), takes the model's PCE
in it at 5 nA, and compares it with the extracted transistors' tracked PCE at -10 dBm from the pce
bench's own code. It prints `error_pts` (model less transistors), the fitted parameters and both
PCE figures. The runs go two at a time, and the transistors' decisions hold one worker while the
fit runs share the other. A run took 14 minutes at tt and fast_hot and 11 at slow_cold, and 21 to 25
CPU minutes (CPU table below).

The model's VMON at -10 dBm and 500 nA was within 21 mV of the transistors' in every setting at tt
(model less transistors: +1, -21 and +11 mV in six, four and three stages; `results/model_bench.md`).
Its 5 nA level is carried down from the 50 nA fit by the diode law, and it reads 100 to 145 mV above
the 5 nA levels that make thresholds recorded (`results/model.md`). The gap is not resolved: those
runs still moved by up to 0.94 mV/us at their ends, and the model's level is an extrapolation. The
sweeps therefore decide the tracked setting at 500 nA, as the pce bench does.

The planted fault `bias_master_width` (`tests/faults/bias_master_width.patch`) enters the bias
master ten times wider than its copies, so every copy carries a tenth of IBIAS. It is aimed at the
wakeup row. On a patched copy of the tree at d33e23d `signoff sim signoff/harvester.toml wake` read
128.96, 139.66 and 79.46 us at tt, slow_cold and fast_hot (at most 50 us), and on a clean copy 23.07,
24.70 and 17.69 us (both 2026-12-24). With the monitor's retaken 18 MOhm a patched copy of 059f8d9
read 139.68 us at slow_cold and 79.46 us at fast_hot (same command, 2026-12-24). With the bounded bias
source of b84ee13 a patched copy read 130.29, 141.37 and 84.50 us, and the clean tree 24.62, 26.53 and
20.04 us (same command, 2026-12-24); CI of b84ee13 judges the catch. The same slip moves the model's monitor fit: with the model bench's monitor-alone
decks run from Python at tt (the kit's typical sections, 27 C) on the patched copy, VMON at 500 nA read 0.905, 1.426 and 1.952 V at
0.6, 0.75 and 0.9 V of RF (0.495, 1.002 and 1.516 V clean) and still rose by 17 to 20 mV/us at the
end, so the model bench stops at its settling check and gives no error_pts.

![model PCE](doc/model_pce.png)

The curves above (`results/model.md`, from `make model-sweeps`, 2026-12-24, whose own tt block runs
gave exactly the fit points of the tt model bench run V) give the model's PCE in each setting and in the tracked
one at VSTORE 1.6, 2.0 and 2.4 V. In the charge record at -10 dBm, a 10 uF storage capacitor
charges from 1.6 to 2.4 V in 0.59 s, held in three stages throughout (`doc/model_charge.png`).

## CPU

Measured from the rusage lines of the decks (`python3 -m tools.cpu_table`) of CI of b84ee13 (`.ci/run`
on a clean clone, 2026-12-24, 3043 s of wall time), whose benches ran beside one another on eight
cores (so a step may read slower than on an idle machine). CI prints the same table for its own run.

| Bench | ngspice runs | Time steps | CPU s | ms per step |
|---|---|---|---|---|
| system (7 runs: function_tt and function_corners) | 7 | 3643775 | 9004 | 2.47 |
| pce | 34 | 2610279 | 5802 | 2.22 |
| model | 49 | 4175427 | 4946 | 1.18 |
| hold | 4 | 1060434 | 2743 | 2.59 |
| stress | 12 | 607298 | 1548 | 2.55 |
| sens | 6 | 360054 | 676 | 1.88 |
| power | 1 | 94996 | 523 | 5.51 |
| clamp | 18 | 387203 | 435 | 1.12 |
| trip | 30 | 217896 | 123 | 0.57 |
| startup | 3 | 90042 | 74 | 0.82 |
| wake | 3 | 3361 | 2 | 0.56 |
| core (signoff/core.toml) | 3 | 52533 | 47 | 0.89 |

A whole-circuit run now costs about 21 CPU minutes for 12 us (29 in the runs named S, on a busier machine) (19 with the schematic core in the
first cut), against the 8 that the plan budgets (design review D8), and the system bench is about
half of the CI run's simulation time. The first pce run's two -10 dBm points outran the bench's
20-minute limit, because a command ran four decisions and three settings one after another; the
settings' PCE runs now go side by side and the limit is 45 minutes. The core's sign-off runs beside
the macro's. CI's wall time is printed at the end of `.ci/run`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `harvester_analog` and `harvester` are the two top levels |
| `rtl/` | `stage_fsm.sv`, synthesised by `make` into `build/` |
| `tb/` | the logic testbench, its reference model, the reset test and `run.sh` (the logic bench) |
| `benches/` | one ngspice deck per bench, the board parts (`board.inc`) and the generated thresholds |
| `model/` | `harvester.va`, the Verilog-A model |
| `tools/` | measurement code (PCE, trip points, crossovers, stage counts), the pce and model benches, the model's fit and sweeps |
| `layout/` | `rect_core.py`, the klayout.db script that draws the core, and `plot.py`, which writes its PNG |
| `flow/` | the stock OpenROAD-flow-scripts configuration for stage_fsm on ihp-sg13g2 and `run.sh` (the flow bench); the flow's `make lvs` fails as installed and is left out |
| `signoff/` | `harvester.toml` and `core.toml` (the sign-off configurations), the locked limits, and `pending` |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` (a circuit fault caught by trip_error_lo, a layout fault caught by the core's LVS, and a logic fault caught by logic_bench) |

| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` (circuit faults caught by trip_error_lo and by wakeup, a layout fault caught by the core's LVS) |
| `results/` | recorded runs and the output of `make thresholds` |
| `doc/` | `design_review.rst` (review findings and their tests), `design_notes.md` (failures met and their fixes) |
