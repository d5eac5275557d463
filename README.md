# Andante-Harvest

Andante-Harvest is an 868 MHz RF-to-DC harvesting hard macro on IHP SG13G2 for a battery-free
sensor microcontroller. It charges the MCU's storage rail VSTORE (1.6 to 2.4 V) from RF that
reaches it through a board L-match, and it picks its own rectifier stage count (6, 4 or 3). A
six-stage Dickson of lv pMOS diodes feeds VSTORE through hv tap switches. A small two-stage
monitor rectifier on the same RF pin gives VMON, a received-power indicator, which a nano-power
comparator holds against two thresholds from the MCU, and a clocked FSM moves the stage count.
The tracking scheme follows La Rosa et al., "High-Efficiency Reconfigurable CMOS RF-to-DC
Converter System for Ultra-Low-Power Wireless Sensor Nodes with Efficient MPPT Circuitry"
(Chips, 2024), sections 3.2 to 3.6.

This is the first cut: every block is a transistor schematic with estimated wire loads, checked at
the typical corner. Corners, mismatch closure, the drawn core and the Verilog-A model come next.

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

Every figure is from the schematic with estimated wire loads (no layout is drawn yet). All but
the slow_cold and fast_hot trip figures come from one run, **CI**: `.ci/run` on a clean clone of commit 382075c with an empty HOME, 2026-12-23,
which ran `signoff run signoff/harvester.toml` at every corner of each row. The trip rows at
slow_cold and fast_hot, which CI runs at tt only, come from **A**: `signoff sim
signoff/harvester.toml trip --corner CORNER` on the same circuit and day.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| sensitivity_m14dbm, VSTORE 1.6 V, six stages | at least 0.5 uW | 5.71 uW | 3.09 uW (still moving 7 % between its last windows) | 8.72 uW |
| sensitivity_m17dbm (stretch) | at least 0.5 uW | 0.943 uW | -0.006 uW, missed | 3.07 uW |
| pce_m10dbm, tracked setting | at least 15 % | 29.48 % (3 stages) | 21.16 % (4 stages) | 36.58 % (3 stages) |
| pce_m10dbm_typ30 (stretch, tt) | at least 30 % | 29.48 %, missed | | |
| tracking_gain_m6dbm | at least 3 points | 13.04 points | 11.80 points | 14.41 points |
| active_power (tt) | at most 100 nW | 92.39 nW | | |
| pd_power (tt) | at most 10 nW | 7.19 nW | | |
| trip_error_lo, 3 sigma of 30 samples | within 50 mV | 15.18 mV | 15.86 mV (A) | -15.46 mV (A) |
| trip_error_hi, 3 sigma of 30 samples | within 50 mV | 15.41 mV | 16.09 mV (A) | -15.14 mV (A) |
| wakeup | at most 50 us | 23.31 us | 24.71 us | 17.89 us |
| function_tt | 4 windows | 4 (6, 4, 3, 6) | | |
| function_corners, VSTORE 1.6 V | 4 windows | 2 (4, 4, 3, 4) | no value: stops at its operating point | 2 (4, 4, 3, 4) |
| function_corners, VSTORE 2.4 V | 4 windows | 3 (6, 6, 3, 6) | 3 (6, 6, 3, 6) | 3 (6, 3, 3, 6) |
| vmax_startup | at most 100 mV | 0.001 mV | 2.53 mV | 0.011 mV |
| clamp_0dbm (project), four stages, 0 dBm, VSTORE 2.0 and 2.4 V | at most 3.3 V | 2.59, 2.99 V | 2.06, 2.43 V | 2.46, 2.86 V |
| hold (project, tt), 4 cases | at most 1 change | 0, 1, 0, 1 | | |
| rect_t3_current, rect_clamp_current (printed, tt) | none | T3 switch up to 21.6 uA, clamp up to 0.06 uA | | |
| model_agreement, logic_bench, flow rows | | not built | | |

The pce bench decides the setting at 500 nA from S6 and from S3 and takes the worse. Every row
that misses, and every part not built, is in `signoff/pending`, which CI prints. The CI run ended
in SIGNOFF OPEN: only SIGNOFF PASS is signed off.

## Tools and set-up

The project needs `signoff`, the machine's sign-off command (`signoff help`). It runs the
benches of `signoff/harvester.toml` at the corners of `signoff/harvester.limits.toml`, the
specification's locked rows, and its last line gives the verdict. Only SIGNOFF PASS is signed
off: SIGNOFF OPEN means that everything that failed is on `signoff/pending`. Besides it, the
flow uses ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus Verilog and
Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`). The kit is
`$PDK_ROOT/ihp-sg13g2`.

| Command | What it does |
|---|---|
| `make sim` | builds the FSM and runs the whole-circuit bench at tt, printing the stage count at the end of each 3 us window (`stages_w1` to `stages_w4`) |
| `make test` | runs pytest, then `signoff run signoff/harvester.toml` |
| `make thresholds` | typical PCE sweeps and crossovers, writes `benches/thresholds.inc` and `results/` (the full sweep of 2026-12-22/23 took 108 minutes on seven cores; not part of CI) |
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

The MCU sets the two thresholds for the present VSTORE. The thresholds are VMON in four stages at
the typical crossovers, fitted as a straight line in VSTORE through the three swept points
(`results/thresholds.csv`, written on 2026-12-23 by `python3 -m tools.thresholds --sweep-from`,
which took the PCE points of the full `make thresholds` sweep of 2026-12-22/23 and ran VMON again
after the monitor's hold was reduced; the generated `benches/thresholds.inc` says so):

| Bias | VTH_LO (V) | VTH_HI (V) |
|---|---|---|
| 5 nA (product) | 0.5215 + 0.6534 VSTORE | 0.6453 + 0.6299 VSTORE |
| 500 nA (whole-circuit bench only) | -0.1331 + 0.6487 VSTORE | -0.0094 + 0.6252 VSTORE |

| VSTORE | Low crossover (4 beats 6) | High crossover (3 beats 4) | VTH_LO, VTH_HI at 5 nA | Jump at low, high | Spacing |
|---|---|---|---|---|---|
| 1.6 V | -13.76 dBm | -12.76 dBm | 1.564, 1.654 V | -57, -26 mV | 90 mV |
| 2.0 V | -12.45 dBm | -11.66 dBm | 1.834, 1.904 V | +18, +30 mV | 69 mV |
| 2.4 V | -11.40 dBm | -10.59 dBm | 2.087, 2.158 V | +88, +85 mV | 71 mV |

A jump is VMON in four stages less VMON in six at the low crossover, and VMON in three less VMON in
four at the high one. A positive jump is hysteresis; it must stay below the spacing, so that a
change of setting does not carry VMON past the other threshold. At 2.0 V it does. At 2.4 V it does
not, and the tool exits with that failure (kept in `benches/thresholds.inc`). At 1.6 V the negative
jumps let the code cycle between six and four stages near the low crossover. Both ends are open
(`signoff/pending`, `doc/design_notes.md`). The 5 nA levels are the 500 nA ones plus two decade
steps of the monitor's bleed (0.33 V each, measured in the same runs), since the hold node at 5 nA
settles too slowly to simulate at every point. The whole-circuit bench's mid level is the middle of
the band where four stages are both best and reached from six: -13.26, -11.91 and -11.00 dBm at
1.6, 2.0 and 2.4 V (at 2.4 V no such band exists, and the middle of the crossovers stands in).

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

The main chain holds the RF amplitude near VSTORE/2N plus a diode drop, so at equal power VMON
would read higher with fewer stages. The monitor's bleed is switched with the setting (a seventh
of a bias copy in six stages, one and a seventh in four, two and a half and a seventh in three) so that
each setting reads alike at its crossover, with a small positive hysteresis.

## CPU

Measured from the rusage lines of the decks (`python3 -m tools.cpu_table`), as printed by the CI
run named under Results (every bench at every corner of its rows, on eight cores; the planted
fault's second whole-circuit run is not in it). That CI run took 3723 s of wall time.

| Bench | ngspice runs | Time steps | CPU s | ms per step |
|---|---|---|---|---|
| clamp | 6 | 134535 | 160 | 1.19 |
| hold | 4 | 1068569 | 2755 | 2.58 |
| pce | 32 | 2321861 | 5013 | 2.16 |
| power | 1 | 65019 | 422 | 6.50 |
| rect | 6 | 109044 | 125 | 1.15 |
| sens | 6 | 360054 | 742 | 2.06 |
| startup | 3 | 90042 | 105 | 1.16 |
| system | 7 | 3126420 | 8121 | 2.60 |
| trip | 30 | 102779 | 87 | 0.85 |
| wake | 3 | 3442 | 3 | 0.83 |

A whole-circuit run (system) costs about 19 CPU minutes for 12 us, against the 8 minutes that the
plan budgets, although its state logic already runs in d_cosim (the transistor FSM made a step 4.6
times dearer) and its decks keep trtol at 7. Eight such runs (function_tt, function_corners at
three corners and two VSTOREs, and the planted fault) take most of the CI run, which therefore
runs at about an hour against its 30-minute aim, inside the 120-minute limit.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `harvester_analog` and `harvester` are the two top levels |
| `rtl/` | `stage_fsm.sv`, synthesised by `make` into `build/` |
| `benches/` | one ngspice deck per bench, the board parts (`board.inc`) and the generated thresholds |
| `tools/` | measurement code (PCE, trip points, crossovers, stage counts) and the pce bench |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted fault in `tests/faults/` |
| `results/` | recorded runs and the output of `make thresholds` |
| `doc/` | `design_review.rst` (review findings and their tests), `design_notes.md` (failures met and their fixes) |
