# Andante-Harvest datasheet

Andante-Harvest is an 868 MHz RF-to-DC harvesting hard macro on IHP SG13G2. It charges the storage
rail VSTORE of a battery-free sensor microcontroller from RF that reaches it through a board L-match,
and it chooses its own rectifier stage count (6, 4 or 3) from the received power.

The main rectifier is a six-stage Dickson chain of diode-connected lv pMOS with MIM pump capacitors.
Three hv pMOS tap switches feed VSTORE from its taps. Six and four stages are taps on the one chain,
and three stages are the two halves of the chain in parallel. A small two-stage monitor rectifier on
the same RF pin gives VMON, which rises with received power. A nano-power comparator on VSTORE
holds VMON against one of two thresholds from the MCU, and a clocked four-state FSM on the logic rail
moves the stage count. The rectifier core (the chain, its switches, the clamp and the max-select of
VMAX) is drawn and simulated from its extraction. Every other block is a transistor schematic.

Every figure here is a simulation in ngspice with the kit's models. Each one names its netlist
(extracted core or schematic) and the run that made it. Figures that are estimated say so. Rows that
are not met are stated as unmet, with their best figure, and are collected under "Unmet rows" at the
end.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| RF | in | RF | from the L-match; the rectifiers are always connected, also in power-down |
| VSTORE | inout | 1.6 to 2.4 V | storage rail; harvested charge is delivered here, and the comparator and bias run from it |
| VDD | supply | 1.08 to 1.32 V | logic rail (FSM, level-shifter inputs, comparator output stage) |
| VSS | supply | 0 V | ground and substrate |
| IBIAS | in | VSTORE | 5 nA reference current sunk by the macro; blocked while PD is high |
| VTH_LO, VTH_HI | in | analog | thresholds compared with VMON, set by the MCU for the present VSTORE |
| CLK | in | VDD | 32.768 kHz |
| PD | in | VDD | high is power-down |
| RST_N | in | VDD | low is reset |
| VMON | out | analog | monitor voltage, a received-power indicator; high impedance, for a high-impedance reader only |
| STAGES_1, STAGES_0 | out | VDD | selected stage count: 00 six, 01 four, 10 three |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VSTORE | 1.6 | 2.0 | 2.4 | V |
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| IBIAS (sunk) | | 5 | | nA |
| CLK frequency | | 32.768 | | kHz |
| RF frequency | | 868 | | MHz |
| Available RF power at the 50 Ohm port | | | 0, with the limits below | dBm |

The RF port is matched to the rectifier input by a lumped L-match on the board. All figures are
simulated with a 67 nH series inductor of Q 30 at 868 MHz and a 0.24 pF shunt capacitor to VSS at
the RF pin (`benches/board.inc`). The match was tuned on the extracted core, and the crossovers below
move with it, so a different match needs the thresholds measured again.

The three corners are:

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | 0 C | wcs |
| fast_hot | ff | 1.32 V | 70 C | bcs |

VSTORE is 2.0 V at each corner unless a row names another value.

## Absolute maximum ratings

No run has gone beyond the operating conditions, so the ratings are those conditions, with a lower
limit on RF power that has not been found yet:

| Quantity | Rating | Basis |
|---|---|---|
| VSTORE | 2.4 V | stress bench at 2.4 V; nothing run above |
| VDD | 1.32 V | fast_hot corner; nothing run above |
| Temperature | 0 to 70 C | corners and crossings |
| Available RF power, six stages | 0 dBm | every lv and hv device within its limit at tt; power-down not run |
| Available RF power, four or three stages | below 0 dBm, level not found | lv limit exceeded at 0 dBm at every corner |

Device stress is recorded by the stress bench at the top of the power and VSTORE ranges (0 dBm,
VSTORE 2.4 V), with six, four and three stages held and through the FSM's sequence 6, 4, 3, 4, 6. The
project's own stress rows hold lv devices to 1.5 V and hv devices to 3.3 V, for both |Vds| and the
larger of |Vgs| and |Vgd|.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| stress_lv_vds, stress_lv_vgs | at most 1.5 V | 1.822 V, **unmet** | 1.872 V, **unmet** | 1.782 V, **unmet** |
| stress_hv_vds | at most 3.3 V | 3.265 V | 3.287 V | 3.239 V |
| stress_hv_vgs | at most 3.3 V | 3.250 V | 3.267 V | 3.226 V |
| clamp_0dbm, T6 in four stages, VSTORE 2.0 and 2.4 V | at most 3.3 V | 2.59, 2.99 V | 2.71, 3.11 V | 2.46, 2.86 V |

Stress runs: `signoff sim signoff/harvester.toml stress --corner CORNER`, 2026-12-23, extracted core
with every other block as its schematic and the FSM in d_cosim for the sequence. Clamp runs:
`signoff sim signoff/harvester.toml clamp --corner CORNER`, 2026-12-23, extracted core.

The lv limit of 1.5 V is exceeded at every corner, so **the macro is not rated for 0 dBm in four or
three stages**:

- The worst device is the monitor's first diode (`xmon.xd1`). It sees about twice the RF amplitude,
  which the main chain pins near VSTORE/2N plus a diode drop. With four stages held it reaches
  1.822 V at tt, and with three stages 1.805 V (tt).
- During the sequence 6, 4, 3, 4, 6 the upper diode of stage 6 in the released idle pair
  (`xchain.xs6.xd2`) reaches 1.766 V at tt.
- With six stages held every lv device stays within the limit at tt (1.451 V, on the monitor's last
  diode).
- The hv rows are met, but with 13 mV of margin at slow_cold (3.287 V during the sequence).

The per-case figures at tt come from the run of the product circuit recorded as attempt 1 in
`results/stress_attempts.md` (run on 3ebeb7d, 2026-12-23). The best lv figure so far is 1.572 V at tt,
with an RF limiter and a capacitive divider in the monitor (attempt 3). Neither change is in the
product, because each moves VMON and the input that the thresholds were measured with. The stress
bench stops at 0 dBm, so no power level has been found below which the lv rows hold in four and three
stages.

## Performance

The table gives every row at each corner. Rows that the specification sets at one VSTORE, or at both
ends of its range, were run there only. The runs are those recorded in the README, made on the
present circuits on 2026-12-23 and 2026-12-24:

| Run | Command | Date |
|---|---|---|
| S-sens | `signoff sim signoff/harvester.toml sens --corner CORNER` | 2026-12-23 |
| S-pce | `signoff sim signoff/harvester.toml pce --corner CORNER`; at -10 dBm for tt and fast_hot a second run, `signoff sim signoff/harvester.toml pce --corner tt,fast_hot --at prf_dbm=-10` | 2026-12-24 |
| S-power | the power row of CI of b84ee13; the same figures from `signoff sim signoff/harvester.toml power --corner tt` on that tree | 2026-12-24 |
| S-trip | `signoff sim signoff/harvester.toml trip --corner tt` | 2026-12-24 |
| S-wake | the wakeup row of CI of b84ee13, with the board's bias source as a bounded law; the same figures from `signoff sim signoff/harvester.toml wake --corner tt,slow_cold,fast_hot` on that tree | 2026-12-24 |
| S-system | `signoff sim signoff/harvester.toml system -j 7` (`results/function_corners.md`) | 2026-12-24 |
| S-hold | `signoff sim signoff/harvester.toml hold --corner tt` | 2026-12-24 |
| S-startup | `signoff sim signoff/harvester.toml startup --corner CORNER` | 2026-12-23 |
| S-clamp | `signoff sim signoff/harvester.toml clamp --corner CORNER` | 2026-12-23 |
| K | `signoff run signoff/core.toml` (DRC, LVS and the core row), on 85dc2ff; the core has not changed since | 2026-12-23 |
| F | `signoff sim signoff/harvester.toml flow` | 2026-12-24 |
| M | `python3 -m tools.mismatch` (make mismatch), `results/mismatch.md` | 2026-12-24 |
| V | `signoff sim signoff/harvester.toml model --corner CORNER -j 2`, one corner at a time (`results/model_bench.md`) | 2026-12-24 |
| L | `signoff sim signoff/harvester.toml logic` | 2026-12-24 |

The sens and stress runs came before make thresholds rewrote `benches/thresholds.inc` on 2026-12-24,
which both include for the comparator's levels. Each holds its setting, except the stress sequence,
whose switch order the FSM sets.

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| sensitivity_m14dbm, -14 dBm, six stages, VSTORE 1.6 V, net of the macro's draw | at least 0.5 uW | 5.126 uW | 2.448 uW | 8.348 uW | extracted core | S-sens |
| sensitivity_m17dbm (stretch), -17 dBm | at least 0.5 uW | 0.557 uW, not settled (2.31 %) | -0.030 uW, **unmet**, not settled (2.78 %) | 2.570 uW | extracted core | S-sens |
| pce_m10dbm, tracked setting, worse of the two starts | at least 15 % | 24.97 % (four stages) | 21.15 % (three stages) | 31.13 % (four stages) | extracted core | S-pce |
| pce_m10dbm_typ30 (stretch) | at least 30 % | 24.97 %, **unmet** | | | extracted core | S-pce |
| tracking_gain_m6dbm, tracked less six-stage PCE | at least 3 points | 12.92 | 11.62 | 14.38 | extracted core | S-pce |
| active_power, both rails, no RF | at most 100 nW | 89.50 nW | | | transistors, extracted core | S-power |
| pd_power, both rails | at most 10 nW | 9.61 nW | | | transistors, extracted core | S-power |
| trip_error_lo, mean and 3 sigma of 30 samples | within 50 mV | -15.15 mV | 15.58 mV | -15.84 mV | schematic | S-trip, M |
| trip_error_hi, mean and 3 sigma of 30 samples | within 50 mV | 15.45 mV | 16.12 mV | -15.09 mV | schematic | S-trip, M |
| wakeup, PD falling to valid CS | at most 50 us | 24.62 us | 26.53 us | 20.04 us | schematic | S-wake |
| function_tt, windows ending in 6, 4, 3, 6 stages | 4 windows | 4 | | | extracted core, logic in d_cosim | S-system |
| function_corners, VSTORE 1.6 V | 4 windows | 3 (6, 3, 3, 6), **unmet**; 4 in S-system | 1 (3, 6, 3, 4), **unmet**; 2 in S-system | 3 (6, 6, 3, 6), **unmet** | extracted core, logic in d_cosim | CI of b84ee13, S-system |
| function_corners, VSTORE 2.4 V | 4 windows | 4 | 4 | 4 | extracted core, logic in d_cosim | S-system |
| hold, 0.5 dB either side of each crossover, 4 cases | at most 1 change | 0, 0, 0, 0 | | | extracted core, logic in d_cosim | S-hold |
| vmax_startup | at most 100 mV | 0.001 mV | 1.73 mV | 0.011 mV | schematic | S-startup |
| vmax_hold, every setting, 0 dBm, VSTORE 2.0 and 2.4 V | at most 100 mV | 85.6 mV | 89.5 mV | 84.5 mV | extracted core | S-clamp |
| core_pce_m10dbm, core alone, three stages | at least 15 % | 22.12 % | 15.45 % | 30.32 % | extracted core | K |
| core DRC and LVS | clean | clean, match | | | layout | K |
| flow_violations; flow_setup_slack; flow_hold_slack | 0; at least 0 ns; at least 0 ns | 0; 5085.1 ns; 0.133 ns | | | stage_fsm, stock OpenROAD flow | F |
| model_agreement, model's tracked PCE at -10 dBm less the transistors' | within 3 points | -0.40 (24.56 against 24.97 %) | -0.35 (20.80 against 21.15 %) | -0.53 (30.60 against 31.13 %) | model against extracted core | V |
| logic_bench, failures in the logic testbench and reset test | at most 0 | 0 | | | RTL and synthesised netlist | L |

Notes on the table:

- "Extracted core" means rect_core from its extraction (capacitance only, fingers joined) and every
  other block as its transistor schematic. "Transistors" adds the FSM as synthesised sg13g2 cells.
  The whole-circuit runs use a 500 nA bias, a 2 MHz clock and the 500 nA threshold pair, and the
  state logic runs in d_cosim.
- The pce bench decides the setting at 500 nA from S6 and from S3, and reports the worse start. At
  -10 dBm, tt and fast_hot, the start from S6 holds four stages, because VMON in four stages stays
  below VTH_HI there.
- At tt the trip rows come from the sign-off run (S-trip), and at slow_cold and fast_hot from
  make mismatch (M). The -17 dBm figures at tt and slow_cold are not settled to 1 % between the last
  two windows, and name their drift.

## Thresholds

The MCU supplies both thresholds, each as a straight line in VSTORE. VTH_LO is VMON in four stages at
the typical low crossover (where four stages start to beat six), and VTH_HI is VMON in three stages
at the typical high crossover (where three start to beat four). The product pair at 5 nA is:

| Threshold | At 5 nA bias |
|---|---|
| VTH_LO | 0.4362 V + 0.6443 VSTORE |
| VTH_HI | 0.3499 V + 0.7823 VSTORE |

![Thresholds against VSTORE at 5 nA](thresholds_5n.png)

| VSTORE | Low crossover | High crossover | VTH_LO | VTH_HI | Low jump | High jump | Spacing |
|---|---|---|---|---|---|---|---|
| 1.6 V | -12.87 dBm | -12.53 dBm | 1.464 V | 1.602 V | -5.4 mV, **unmet** | +107.1 mV | 138 mV |
| 2.0 V | -11.57 dBm | -11.34 dBm | 1.730 V | 1.914 V | +8.6 mV | +163.4 mV | 183 mV |
| 2.4 V | -10.53 dBm | -10.20 dBm | 1.980 V | 2.228 V | +15.6 mV | +219.5 mV | 248 mV |

The table and plot come from `make thresholds` (`python3 -m tools.thresholds --vstore 1.6 --vstore 2
--vstore 2.4 --lowest-dbm -17 --highest-dbm -6 --core build/extracted/rect_core_merged.spice`), tt,
27 C, extracted core, 2026-12-24 (`results/thresholds.csv`, and the lines in `benches/thresholds.inc`).
The plot is written by `python3 -m tools.plot_datasheet RUN_FOLDER` (the wake run folder, below).

The low jump is VMON in four stages less VMON in six at the low crossover, and the high jump is VMON
in three less VMON in four at the high one. A positive jump is hysteresis, so decisions on falling
power are taken at the crossovers and decisions on rising power come late by the jumps. Each jump
must lie between 0 and the spacing VTH_HI - VTH_LO, so that the code neither cycles nor skips from six
to three stages. The low jump at VSTORE 1.6 V is -5.4 mV, about 0.06 dB of negative hysteresis, so in
that narrow band of power the code can alternate between six and four stages.

The 5 nA levels are estimates in two respects:

- The 5 nA runs of make thresholds still moved by up to 0.94 mV/us at their ends.
- They are typical levels at 27 C. In `make monitor5n` (tt, 2026-12-24, `results/monitor_5n.md`)
  VTH_LO moved by -49 mV at 0 C and by +35 to +37 mV at 70 C, and at 0 C the low jump at 1.6 V fell to
  -13.4 mV. Those 0 and 70 C runs still moved by 3.4 to 8.9 mV/us after 5 us, so they are not
  settled either.

The whole-circuit testbench runs at a 500 nA bias and uses its own pair (-0.2509 V + 0.6364 VSTORE
and -0.3702 V + 0.7702 VSTORE). That pair serves the testbench only and must not be used with the
product's 5 nA bias, where VMON is about 0.7 V higher.

## PCE against input power

![PCE of each setting against available power](pce_sweep.png)

PCE is the DC power into VSTORE, net of the draw of every analog block from VSTORE and VDD, over the
available power at the 50 Ohm port. Each setting is held fixed, with a 5 nA bias. The points are
the sweeps of `make thresholds` (same command and date as above), tt, 27 C, extracted core, 1 dB
apart from -17 to -6 dBm (`results/pce_sweep.csv`). Several points at and below -14 dBm are not
settled to 1 % between their last windows, most of them in four and three stages. Where the PCE is
near zero the relative drift is large (94 % at -15 dBm, three stages, VSTORE 2.4 V, where the PCE is
-0.01 %).

| VSTORE | Stages | -14 dBm | -12 dBm | -10 dBm | -8 dBm | -6 dBm | Peak |
|---|---|---|---|---|---|---|---|
| 1.6 V | 6 | 12.82 % | 16.98 % | 18.44 % | 18.13 % | 16.81 % | 18.45 % at -9 dBm |
| 1.6 V | 4 | 10.57 % | 18.62 % | 22.82 % | 23.89 % | 23.00 % | 23.89 % at -8 dBm |
| 1.6 V | 3 | 7.90 % | 19.65 % | 26.73 % | 29.20 % | 28.72 % | 29.24 % at -7 dBm |
| 2.0 V | 6 | 13.23 % | 19.23 % | 21.72 % | 21.78 % | 20.42 % | 21.98 % at -9 dBm |
| 2.0 V | 4 | 7.46 % | 18.21 % | 24.95 % | 27.46 % | 27.16 % | 27.57 % at -7 dBm |
| 2.0 V | 3 | 3.11 % | 16.66 % | 27.70 % | 32.66 % | 33.35 % | 33.41 % at -7 dBm |
| 2.4 V | 6 | 12.25 % | 20.36 % | 24.22 % | 24.91 % | 23.70 % | 24.91 % at -8 dBm |
| 2.4 V | 4 | 3.94 % | 15.99 % | 25.64 % | 30.03 % | 30.65 % | 30.71 % at -7 dBm |
| 2.4 V | 3 | 0.49 % | 11.11 % | 26.19 % | 34.38 % | 36.83 % | 36.83 % at -6 dBm |

The tracked PCE follows the best curve, except that on rising power four stages are held up to where
VMON in four stages reaches VTH_HI. At -10 dBm and VSTORE 2.0 V this leaves four stages (24.95 %)
where three would give 27.70 %, which is why the tt figure of pce_m10dbm is 24.97 %.

## PCE from the model

![Model PCE of each setting and the tracked setting](model_pce.png)

The curves from -22 to 0 dBm come from the Verilog-A model (`model/harvester.va`), with its
parameters fitted at tt to block runs on the extracted core (`make model-sweeps`, 2026-12-24,
`results/model.md` and `results/model_sweeps.csv`). The tracked setting is the one that the state
table reaches from S6 and from S3 with VMON at 500 nA against the 500 nA pair, as in the pce bench,
and the worse start is plotted. At VSTORE 2.0 V:

| Input | 6 stages | 4 stages | 3 stages | Tracked |
|---|---|---|---|---|
| -18 dBm | 1.40 % | 0.18 % | 0.04 % | 1.40 % (6) |
| -14 dBm | 14.05 % | 8.27 % | 3.86 % | 14.05 % (6) |
| -12 dBm | 19.49 % | 18.51 % | 16.56 % | 19.49 % (6) |
| -10 dBm | 21.51 % | 24.56 % | 27.42 % | 24.56 % (4) |
| -8 dBm | 21.15 % | 26.31 % | 32.14 % | 32.14 % (3) |
| -6 dBm | 19.46 % | 25.35 % | 32.43 % | 32.43 % (3) |
| -2 dBm | 14.72 % | 20.04 % | 26.84 % | 26.84 % (3) |
| 0 dBm | 12.38 % | 17.05 % | 23.12 % | 23.12 % (3) |

The model is held to the transistors at -10 dBm by the model bench at every corner (model_agreement,
run V): the model's tracked PCE less the extracted transistors' was -0.40 points at tt, -0.35 at
slow_cold and -0.53 at fast_hot. Below -17 dBm and above -6 dBm the model runs beyond the transistor
sweeps, so those parts of the curves are extrapolations of the fitted stage law and are estimates.
The model's VMON at 5 nA reads 102 to 145 mV above the 5 nA levels of make thresholds, so the
thresholds come from the transistor runs, not from the model.

## Wake-up

![CS after PD falls](wake_cs.png)

After PD falls, the bias and the comparator start, and CS rises once the comparator has settled,
because VMON lies well above VTH_LO (1.730 V at VSTORE 2.0 V). The testbench feeds the settled -6 dBm monitor level (2.2151 V) through the monitor's output resistance
(18 MOhm) onto 0.1 pF, with VSTORE at 2.0 V and the comparator loaded by an sg13g2_inv_1.

| Corner | PD falling to valid CS |
|---|---|
| tt | 24.62 us |
| slow_cold | 26.53 us |
| fast_hot | 20.04 us |

The figures are the wakeup row (S-wake, schematic), and the plot comes from the same run: the wake
deck writes PD and CS, and `python3 -m tools.plot_datasheet RUN_FOLDER` draws them from the run's
`--out` folder (here CI's run folder of b84ee13). The crossings below were run before the monitor's
resistance was retaken, with the first cut's 198 MOhm and the board's earlier compliance diode, and
gave 17.69 to 25.69 us.

The bench's bias source rests IBIAS at VSTORE in power-down, and IBIAS carries only the macro's own
wire load (2 fF) and its input switch. A board's capacitance on the IBIAS pin is not simulated: its
charge, held at VSTORE in power-down, reaches NB through the input switch when PD falls. With the
earlier diode source, which held IBIAS 0.2 V above VSTORE, the same runs read 5.6 to 6.3 us shorter
(CI of b98cbe0 and `signoff sim wake` on 6eef7b4, 2026-12-24).

The monitor level and resistance come from `results/monitor_m6dbm.txt` (`python3 -m tools.monitor_record`,
tt, 2026-12-24, extracted core). The level is an estimate: the 500 nA level plus two decades of
bleed, since the hold node settles with tens of microseconds at 5 nA. The resistance is the decade
step over ln(10) times the six-stage bleed of 10 nA.

The FSM ignores the comparator for the first two rising clock edges after PD falls (below), so the
first sample that it uses is taken at least 1.5 clock periods (46 us) later. That covers the
comparator's wake-up at every corner and crossing, but not a wake-up near the 50 us limit. VMON's
fall from its unbled level at 5 nA was recorded once, at slow_cold, 1 dB below the low crossover
(`results/wake_blank.txt`, 2026-12-24): VMON rose to 1.856 V in power-down against LO at 1.725 V,
CS rose at 37.7 us and fell at 50.6 us as the bleed pulled VMON down, and the FSM's first sample,
near 56.8 us, found VMON 65.6 mV below LO, so the code held six stages. The margin there is about
6 us of a 30.5 us clock period; tt and fast_hot were not run.

## Supply draw

| Quantity | Limit | tt |
|---|---|---|
| Active draw, both rails, no RF | at most 100 nW | 89.50 nW |
| Power-down draw, both rails | at most 10 nW | 9.61 nW |

Both figures are from the power bench (S-power, tt, VSTORE 2.0 V), with the whole macro as
transistors (extracted core, the FSM as sg13g2 cells). The active figure is averaged over eight clock
periods while VMON is swept through both thresholds, so the code walks 6, 4, 3, 4, 6. It covers the
comparator, bias, threshold mux, level shifters and logic, and includes the 5 nA reference, which the
testbench draws from VSTORE. The power-down figure is averaged over four clock periods with PD high.
With no RF the chain's nodes are held only by leakage, and the power-down figure depends on the
operating point from which the run starts: the same deck read 8.44 nW with the earlier diode bias
source and 9.61 nW with the present one (`doc/design_notes.md`). A settled power-down state, with
the chain at its leakage equilibrium, has not been simulated, so the figure is not a bound.

The specification sets both rows at the typical corner only. At the fast crossings the draw is far
higher: 246.6 nW active and 158.8 nW in power-down at ff, 1.08 V, 70 C, and 380.6 and 241.6 nW at ff,
1.32 V, 70 C with wcs passives (`results/crossings.md`). At the three ss crossings the power bench
stopped at its operating point and gave no figure. Those crossing runs came before the power bench
set node sets on the chain for its operating point.

## Operation

The FSM has four states. State and THSEL change on the rising clock edge. CS is high when VMON is
above the selected threshold.

| State | Stages | STAGES_1, STAGES_0 | Threshold | Next state, CS = 1 | Next state, CS = 0 |
|---|---|---|---|---|---|
| S6 | 6 | 00 | VTH_LO | S4H | S6 |
| S4H | 4 | 01 | VTH_HI | S3 | S4L |
| S3 | 3 | 10 | VTH_HI | S3 | S4L |
| S4L | 4 | 01 | VTH_LO | S4H | S6 |

Between the thresholds the FSM alternates between S4H and S4L, which both select four stages, and
STAGES does not change.

Decision timing (`rtl/stage_fsm.sv`):

- CS is sampled on the falling clock edge, and the sample is used at the next rising edge. The
  falling-edge flop is the synchroniser.
- After every change of the switch drive or of THSEL, one sample is skipped: the rising edge that
  follows the change makes no decision. Each decision has therefore had 1.5 clock periods (46 us) to
  settle after a change.
- A change between four and three stages passes through one clock with the T3 and T6 taps on and the
  T4 tap off, before the final drive. Both clocks count as changes, so two edges make no decision.
- Reset and PD put the FSM in S6 through the flops' asynchronous reset. The first two rising edges
  after either is released make no decision (BLANK_EDGES = 2), and the first decision is taken at the
  third.

With PD high, the clock is gated off (sg13g2_lgcp_1), every flop is held in reset, the bias input is
blocked, and the comparator and the monitor's bleed are off. The level shifters keep the T6 tap on,
so the passive six-stage chain keeps charging VSTORE.

The logic testbench (`tb/`, run L) checks this timing and the switch order of every change on the RTL
and on the synthesised netlist, against a reference of the state table, with 0 failures. Its reset
test shows every output at 0 or 1 after reset and after PD.

## Storage-capacitor charge record

![VSTORE and the setting while a 10 uF capacitor charges at -10 dBm](model_charge.png)

A 10 uF storage capacitor, with no other load, charges from 1.6 to 2.4 V in 0.59 s at -10 dBm of
available power, from the model at tt with the setting chosen by the state table from reset (S6)
(`make model-sweeps`, 2026-12-24, `results/model_charge.csv`). The code reaches three stages at the
first decisions and holds them over the whole range, since -10 dBm lies above the high crossover at
every VSTORE from 1.6 to 2.4 V (-12.53 to -10.20 dBm).

## Mismatch

The trip error is the comparator's trip point on the rising edge of CS less the selected threshold,
referred to VMON, with the comparator, threshold mux and bias as schematics and 30 fixed-seed
mismatch samples. The trip bench ramps VMON upwards and reads only that edge, so every trip figure
in this datasheet is of it.

| Corner | Low threshold, 3 sigma | Low, range of samples | High threshold, 3 sigma | High, range of samples | Run |
|---|---|---|---|---|---|
| tt | -15.15 mV | | 15.45 mV | | S-trip |
| slow_cold | 15.58 mV | -7.06 to 11.56 mV, sigma 5.04 mV | 16.12 mV | -6.33 to 12.11 mV, sigma 5.00 mV | M |
| fast_hot | -15.83 mV | -8.55 to 9.65 mV, sigma 4.91 mV | -15.09 mV | -7.80 to 10.26 mV, sigma 4.88 mV | M |

The 3 sigma figure is signoff's, about the mean, with the sign of the worse side. The limit is
50 mV either way. The comparator's hysteresis puts the falling edge of CS lower, and decisions
against VTH_HI are taken on that edge, since CS is already high when THSEL selects VTH_HI; those
against VTH_LO are taken on the rising edge.

VMON itself varies with mismatch in the monitor. Thirty samples of VMON in four stages at each
typical crossover (tt, 500 nA, VSTORE 2.0 V, extracted core, run M) gave:

| Crossover | VMON range | sigma | Slope | 3 sigma of VMON in input power | With the trip error |
|---|---|---|---|---|---|
| low | 0.9978 to 1.0457 V | 10.60 mV | 90.6 mV/dB | 0.35 dB | 0.39 dB |
| high | 1.0240 to 1.0723 V | 10.70 mV | 87.8 mV/dB | 0.37 dB | 0.40 dB |

The slope is from nominal runs 0.5 dB either side of each crossover, and the last column adds the
trip sigma of the worse of slow_cold and fast_hot. The thresholds therefore place the rising-edge
trip point within about 0.4 dB of input power of each crossover (3 sigma). At VSTORE 1.6 V the two
crossovers lie only 0.30 dB apart, which is why the four-stage window there is narrower than the
mismatch and the corners allow (function_corners, unmet rows).

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside
CI, with `make crossings` (`tools/crossings.py`, each bench as `signoff sim benches/crossings.toml
BENCH --corner CROSSING --samples 0`), 2026-12-24, on the extracted core with every other block as its
schematic (`results/crossings.md`).

| Crossing | Process | VDD | T | Passives | VSTORE |
|---|---|---|---|---|---|
| slow_cold_1v6 | ss | 1.08 V | 0 C | wcs | 1.6 V |
| slow_cold_2v4 | ss | 1.08 V | 0 C | wcs | 2.4 V |
| fast_hot_low_vdd | ff | 1.08 V | 70 C | bcs | 1.6 V |
| slow_bcs_passives | ss | 1.08 V | 0 C | bcs | 2.0 V |
| fast_wcs_passives | ff | 1.32 V | 70 C | wcs | 2.0 V |

| Figure | Limit | slow_cold_1v6 | slow_cold_2v4 | fast_hot_low_vdd | slow_bcs_passives | fast_wcs_passives |
|---|---|---|---|---|---|---|
| vmax_startup | at most 100 mV | 1.733 mV | 1.732 mV | 0.009 mV | 0.047 mV | 0.011 mV |
| wakeup | at most 50 us | 25.69 us | 23.75 us | 18.15 us | 24.70 us | 17.69 us |
| trip error, low and high, one nominal sample | within 50 mV | 1.48, 2.87 mV | -0.43, 0.37 mV | -0.14, 1.44 mV | 0.51, 1.15 mV | -1.10, -0.44 mV |
| T6, 0 dBm, four stages | at most 3.3 V | 2.309 V | 3.109 V | 2.068 V | 2.701 V | 2.471 V |
| vmax_hold, 0 dBm, four stages | at most 100 mV | 0 mV | 0 mV | 0 mV | 0 mV | 0 mV |
| core alone, -10 dBm, three stages | at least 15 % | 17.20 % | 11.06 %, **unmet** | 30.35 % | 12.85 %, **unmet** | 32.13 % |
| -14 dBm, six stages, net power | at least 0.5 uW | 2.447 uW | 1.758 uW, not settled (7.57 %) | 8.345 uW | 1.876 uW, not settled (1.94 %) | 9.408 uW |
| active draw (row at tt only) | at most 100 nW | no figure | no figure | 246.6 nW | no figure | 380.6 nW |
| power-down draw (row at tt only) | at most 10 nW | no figure | no figure | 158.8 nW | no figure | 241.6 nW |

The core row misses at ss with VSTORE 2.4 V and at ss with bcs passives, and has not been analysed
yet. At the three ss crossings the power bench stopped at its operating point (gmin and source
stepping failed, and its deck sets no rshunt), so it gave no figure there.

## Departures from the specification's wording

- **Rectifier diode wells.** The specification describes the main rectifier with each diode's bulk
  tied to its source. In this design each diode's n-well sits on its gate and drain node, the node
  nearer VSTORE. With the well on the source, the drain junction is forward-biased by the whole stage
  step in every blocking half-cycle (design review R2). The recorded run (`signoff sim
  signoff/harvester.toml r2_well --corner fast_hot --at vstore=2.4 --at prf_dbm=-6`, 2026-12-23,
  schematic with wire loads, two three-stage chains in parallel, `results/r2_well_tie.txt`) gave
  41.15 % PCE with the well on the gate and drain node against -58.81 % with the well on the source,
  where the chain draws 61.5 uA from VSTORE instead of delivering 43.1 uA.
- **Three stages.** The specification has three tap switches select 6, 4 or 3 stages. Three stages
  are instead the two halves of the chain in parallel: an hv split switch opens the chain at T3, an
  hv nMOS grounds the input of stage 4, and the T3 and T6 taps both feed VSTORE. Three stages by the
  T3 tap alone gave 1.65 % against 32.56 % at -6 dBm (`signoff sim signoff/harvester.toml r1_tapped
  --corner tt`, 2026-12-23, schematic with wire loads, `results/r1_tapped_three_stage.txt`), because
  the idle upper stages pump from VSTORE into the clamp (design review R1).
- **Idle pair in four stages.** A transmission gate between T4 and the input of stage 5 opens in four
  stages, so the idle pair floats and the clamp carries only leakage. Without it the idle pair pumped
  into the clamp and four stages never beat six (`doc/design_notes.md`).
- **Thresholds follow VSTORE.** The thresholds are supplied from outside, as the specification says,
  but they must follow VSTORE as the lines given under Thresholds, because VMON contains about
  VSTORE/2. A fixed pair cannot serve both ends of the VSTORE range.
- **Monitor.** Besides the bleed mirrored from the bias, the monitor's lowest diode returns to the
  chain's node N1 in six stages and to VSS in four and three, and its bleed is switched with the
  setting. Both cancel most of the difference in VMON between settings at equal power.

## Unmet rows

These rows stand in `signoff/pending`. Each is unmet, or was not run, and is given with its best
figure.

| Row | Limit | Best figure | Record |
|---|---|---|---|
| function_corners, VSTORE 1.6 V | 4 windows at every corner | best 2 windows at slow_cold (3, 6, 3, 6) and 3 at fast_hot (6, 6, 3, 6), met at tt (S-system); in CI of b84ee13 3 at tt, 1 at slow_cold and 3 at fast_hot; met at every corner with VSTORE 2.4 V | `results/function_corners.md`; the attempts in `results/function_corners_attempts.md` ran with the bias input starved at 1.6 V and do not count |
| stress_lv_vds, stress_lv_vgs | at most 1.5 V | 1.822 V at tt in the product (1.872 V at slow_cold); 1.572 V at tt with a limiter and monitor divider that the product does not keep | `results/stress_attempts.md` |
| thresholds_jump_1v6_5n | low jump at least 0 | -5.4 mV at VSTORE 1.6 V, 5 nA; +1.1 mV in a single-point run with a seventh of a bias copy more bleed in six stages, not kept | `results/thresholds_attempts.md` |
| monitor5n_1v6_unsettled | low jump at least 0, runs settled | -13.4 mV at 0 C and -5.4 mV at 27 C, VSTORE 1.6 V; the 0 and 70 C runs moved 3.4 to 8.9 mV/us at their end | `results/monitor_5n.md` |
| crossings_core_pce | at least 15 % | 11.06 % at ss, 0 C, VSTORE 2.4 V; 12.85 % at ss with bcs passives | `results/crossings.md` |
| crossings_sens_drift | settled to 1 % | moved 7.57 % (ss, 0 C, VSTORE 2.4 V) and 1.94 % (ss, bcs passives), while reading 1.758 and 1.876 uW | `results/crossings.md` |
| crossings_power_op | a figure at every crossing | no figure at the three ss crossings | `results/crossings.md` |
| power_op_fallback | each bench's operating point converges (design review D7) | the power bench reaches it only by ngspice's transient fallback since the bounded bias source; both power rows met from that start | CI of b84ee13, `doc/design_notes.md` |
| pce_m10dbm_typ30 (stretch) | at least 30 % at tt | 24.97 % at tt (31.13 % at fast_hot) | S-pce |
| sensitivity_m17dbm (stretch) | at least 0.5 uW | -0.030 uW at slow_cold; 0.557 uW at tt, not settled | S-sens |
