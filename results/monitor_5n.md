# VMON at 5 nA against the 5 nA thresholds

Command: `make monitor5n` (python3 -m tools.monitor_5n), tt process, 2026-12-24. Thresholds and crossovers from thresholds.csv (make thresholds at 27 C), whose own 5 nA runs give the 27 C rows. At 0 and 70 C each run holds one setting at a crossover's power for 5 us from a VMON preset at the 27 C level, and VMON is averaged over its last 0.2 us.

| VSTORE (V) | T (C) | LO (V) | HI (V) | LO less 27 C pair (mV) | HI less 27 C pair (mV) | low jump (mV) | high jump (mV) | spacing (mV) | check |
|---|---|---|---|---|---|---|---|---|---|
| 1.6 | 0 | 1.4156 | 1.5619 | -48.7 | -40.0 | -13.4 | +115.7 | 146.3 | the low jump of -13.4 mV is not between 0 and the spacing of 146.3 mV |
| 1.6 | 27 | 1.4643 | 1.6019 | +0.0 | +0.0 | -5.4 | +107.2 | 137.6 | the low jump of -5.4 mV is not between 0 and the spacing of 137.6 mV |
| 1.6 | 70 | 1.5010 | 1.6363 | +36.7 | +34.4 | +5.0 | +106.0 | 135.2 | pass |
| 2.4 | 0 | 1.9311 | 2.1889 | -48.6 | -38.8 | +10.9 | +229.2 | 257.9 | pass |
| 2.4 | 27 | 1.9797 | 2.2277 | +0.0 | +0.0 | +15.6 | +219.5 | 248.0 | pass |
| 2.4 | 70 | 2.0147 | 2.2600 | +35.0 | +32.3 | +21.0 | +217.3 | 245.4 | pass |

A jump is the rise of VMON from the setting with more stages to the one with fewer, at its crossover. The check asks that each jump lie between 0 and the spacing HI - LO at that temperature.

Failed or unsettled runs:

- VSTORE 1.6 V, low crossover, 6 stages, 0 C: VMON still moves 4.36 mV/us
- VSTORE 1.6 V, low crossover, 6 stages, 70 C: VMON still moves 8.54 mV/us
- VSTORE 1.6 V, low crossover, 4 stages, 0 C: VMON still moves 4.06 mV/us
- VSTORE 1.6 V, low crossover, 4 stages, 70 C: VMON still moves 8.89 mV/us
- VSTORE 1.6 V, low crossover, 3 stages, 0 C: VMON still moves 3.43 mV/us
- VSTORE 1.6 V, low crossover, 3 stages, 70 C: VMON still moves 7.16 mV/us
- VSTORE 1.6 V, high crossover, 6 stages, 0 C: VMON still moves 4.32 mV/us
- VSTORE 1.6 V, high crossover, 6 stages, 70 C: VMON still moves 8.52 mV/us
- VSTORE 1.6 V, high crossover, 4 stages, 0 C: VMON still moves 4.07 mV/us
- VSTORE 1.6 V, high crossover, 4 stages, 70 C: VMON still moves 8.84 mV/us
- VSTORE 1.6 V, high crossover, 3 stages, 0 C: VMON still moves 3.43 mV/us
- VSTORE 1.6 V, high crossover, 3 stages, 70 C: VMON still moves 7.12 mV/us
- VSTORE 2.4 V, low crossover, 6 stages, 0 C: VMON still moves 4.08 mV/us
- VSTORE 2.4 V, low crossover, 6 stages, 70 C: VMON still moves 8.51 mV/us
- VSTORE 2.4 V, low crossover, 4 stages, 0 C: VMON still moves 4.26 mV/us
- VSTORE 2.4 V, low crossover, 4 stages, 70 C: VMON still moves 8.94 mV/us
- VSTORE 2.4 V, low crossover, 3 stages, 0 C: VMON still moves 3.47 mV/us
- VSTORE 2.4 V, low crossover, 3 stages, 70 C: VMON still moves 7.06 mV/us
- VSTORE 2.4 V, high crossover, 6 stages, 0 C: VMON still moves 4.07 mV/us
- VSTORE 2.4 V, high crossover, 6 stages, 70 C: VMON still moves 8.51 mV/us
- VSTORE 2.4 V, high crossover, 4 stages, 0 C: VMON still moves 4.31 mV/us
- VSTORE 2.4 V, high crossover, 4 stages, 70 C: VMON still moves 8.93 mV/us
- VSTORE 2.4 V, high crossover, 3 stages, 0 C: VMON still moves 3.46 mV/us
- VSTORE 2.4 V, high crossover, 3 stages, 70 C: VMON still moves 7.06 mV/us
