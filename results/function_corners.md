# Whole-circuit runs on the extracted core (function_tt and function_corners)

`signoff sim signoff/harvester.toml system -j 7`, 2026-12-24, on the circuits and benches of 1c45ded, with the benches'
presets named for the extracted core (they were committed in ebf1279) and the thresholds of make
thresholds of 2026-12-24. rect_core is the extracted netlist; every other block is its schematic,
and the state logic runs in d_cosim. Each run holds four 3 us windows: -14 dBm, the mid level
(prf_mid_500n_dbm), -6 dBm and -14 dBm again, with the 500 nA thresholds; the expected stage
counts are 6, 4, 3, 6.

| Corner | VSTORE | Stages at the end of each window | Windows as expected |
|---|---|---|---|
| tt | 2.0 V | 6, 4, 3, 6 | 4 |
| tt | 1.6 V | 6, 4, 3, 6 | 4 |
| tt | 2.4 V | 6, 4, 3, 6 | 4 |
| slow_cold | 1.6 V | 3, 6, 3, 6 | 2 |
| slow_cold | 2.4 V | 6, 4, 3, 6 | 4 |
| fast_hot | 1.6 V | 6, 6, 3, 6 | 3 |
| fast_hot | 2.4 V | 6, 4, 3, 6 | 4 |

function_tt is met (4 windows at tt, VSTORE 2.0 V). function_corners is met at tt at both ends of
the range and at slow_cold and fast_hot with VSTORE 2.4 V, and missed with VSTORE 1.6 V at
slow_cold (2 windows: three stages already at -14 dBm) and fast_hot (3 windows: six stages held at
the mid level). Every run printed a figure.

Cause. The thresholds are VMON at the typical crossovers, while VMON at a given power follows the
corner: in the pce bench's decisions (six stages, -10 dBm, VSTORE 2.0 V, 500 nA; signoff sim pce,
2026-12-24) VMON read 1.177 V at slow_cold, 1.105 V at tt and 1.060 V at fast_hot. The monitor's
0.35 um diodes move less over the corners than the chain's 0.13 um diodes (doc/design_notes.md,
"Long monitor diodes track the chain poorly"), so at slow_cold VMON crosses both thresholds below
the power where the settings cross, and at fast_hot above it. At VSTORE 1.6 V the four-stage band
between LO and HI is narrowest (98 mV at 500 nA against 205 mV at 2.4 V), so the shift leaves it there.

Earlier records of this row: the first cut's CI run of 382075c (2 windows at 1.6 V, 3 at 2.4 V, no
value at slow_cold 1.6 V; README of that commit) and this run. The CI run of bdd7e46 stopped before
the system bench (no extracted core), so it gave no figure.

## CI of b84ee13 (2026-12-24), with the bounded bias source

The same seven runs in `.ci/run` on a clean clone, after the board's bias source became a bounded
law (`benches/board.inc`); the circuits and thresholds are those of the table above. Read from the
runs' post-processing (`python3 -m tools.stages system`, each run folder's post.log):

| Corner | VSTORE | Settings in windows 1 to 4 | Windows matched |
|---|---|---|---|
| tt | 2.0 V | 6, 4, 3, 6 | 4 |
| tt | 1.6 V | 6, 3, 3, 6 | 3 |
| tt | 2.4 V | 6, 4, 3, 6 | 4 |
| slow_cold | 1.6 V | 3, 6, 3, 4 | 1 |
| slow_cold | 2.4 V | 6, 4, 3, 6 | 4 |
| fast_hot | 1.6 V | 6, 6, 3, 6 | 3 |
| fast_hot | 2.4 V | 6, 4, 3, 6 | 4 |

At 2.0 and 2.4 V nothing changed. At 1.6 V, where the crossovers lie 0.30 dB apart, tt now went
to three stages in the four-stage window and slow_cold ended in four stages. The bias source gives
the same 5 nA or 500 nA there as before; what moved is where each run's decisions fell relative to
clock edges and thresholds that lie within a few millivolts of VMON at 1.6 V. The bench at 1.6 V
sits on the margin that the cause above describes, not on a new fault.
