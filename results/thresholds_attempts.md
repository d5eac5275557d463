# make thresholds at VSTORE 1.6 V and 5 nA: three attempts at the low jump

make thresholds requires every jump to lie between 0 and the threshold spacing, at 500 nA and at
5 nA and at VSTORE 1.6, 2.0 and 2.4 V. The low jump (VMON in four stages less VMON in six at the
typical low crossover) at VSTORE 1.6 V and 5 nA is the one case still outside. All runs are at tt.

| Attempt | Commit | Monitor in six stages | Low jump at 1.6 V, 500 nA | Low jump at 1.6 V, 5 nA | Run |
|---|---|---|---|---|---|
| 1 | 382075c (first cut) | lowest diode to ground, a seventh of a bias copy of bleed | -57 mV (5 nA levels extrapolated from 500 nA) | -57 mV | python3 -m tools.thresholds --sweep-from, 2026-12-23 (results/thresholds.csv at 382075c) |
| 2 | 062367c (the product) | lowest diode to N1, two copies of bleed as in four stages | +8.2 mV | -5.4 mV | make thresholds on the extracted core, 2026-12-24 (results/thresholds.csv) |
| 3 | the commit that adds this file | attempt 2 and a seventh of a copy more, switched on only in six stages | +26.1 mV | +1.1 mV | VMON in six stages at the 1.6 V low crossover (-12.8691 dBm), 500 nA then 5 nA, with tools/thresholds.py's own vmon() on the extracted core, 2026-12-24; VMON in four stages is the attempt 2 figure, since the added bleed is off in four stages |

Attempt 3's figures: VMON in six stages 0.73815 V at 500 nA (attempt 2: 0.75604 V) and 1.46319 V at
5 nA (attempt 2: 1.4697 V), against 0.76428 V and 1.4643 V in four stages. The 5 nA run still moved
0.85 mV/us at its end, so the +1.1 mV is about as large as the run's residual drift.

Attempt 3 is not kept in the product. Adopting it needs make thresholds run again in full (VMON at
both biases, all three VSTORE values, about 55 minutes on seven cores with the recorded sweep) and
then every decision row (function_tt, function_corners, hold, pce, trip) run again on the new
thresholds, which this session's time did not allow; and its margin at 5 nA is within the runs'
drift. The next step is a bleed step in six stages that follows VSTORE, or a longer 5 nA run to
settle the figure.
