# function_corners: recorded attempts

The row asks for the expected stage count in all four windows of the whole-circuit run (6, 4, 3, 6)
at every corner and at VSTORE 1.6 and 2.4 V. It is met everywhere except VSTORE 1.6 V at slow_cold
and fast_hot. Each attempt below has its run and its cause in doc/design_notes.md.

None of these attempts counts towards showing the row out of reach. Each ran with the bias cell's
input starved at VSTORE 1.6 V and VMAX unheld in four stages (signoff/pending:
g1_bias_input_headroom, g2_vmax_four_stages), and none recorded the bias or VMAX that the blocks
received. Attempt 1 was the first cut, and attempt 3 a 500 nA screen rather than a whole-circuit
run at every corner. The row is run again once the bias input and VMAX are repaired.

| Attempt | Commit | Circuit | Run | Windows at 1.6 V, slow_cold and fast_hot |
|---|---|---|---|---|
| 1 | 382075c | first cut: monitor ground on VSS in every setting, 0.13 um monitor diodes, one threshold pair | CI run of 382075c (README of that commit) | no figure at slow_cold (operating point), 2 elsewhere at 1.6 V |
| 2 | 062367c, 4cef40d | monitor ground on N1 in six stages, extra bleed in three stages, 0.35 um monitor diodes, thresholds linear in VSTORE, extracted core | `signoff sim signoff/harvester.toml system -j 7`, 2026-12-24 (results/function_corners.md) | 2 (3, 6, 3, 6) and 3 (6, 6, 3, 6) |
| 3 | this record | monitor diodes of other lengths and widths, so that VMON follows the corner as the chain does | the screen below | not carried to a whole-circuit run; no geometry passes the screen |

## Attempt 3: monitor diode geometry

Attempt 2 misses because VMON at a given power moves with the corner while the thresholds stay at
their typical values. The screen runs the vmon bench (monitor with the chain, four stages, 500 nA)
at the typical crossover powers of VSTORE 1.6 V at each corner, with the four monitor diodes
(xd1 to xd4) redrawn:

```
signoff sim signoff/harvester.toml vmon --corner tt,slow_cold,fast_hot --at vstore=1.6 --at crossover=1 --samples 0 -j 3
```

run on 2026-12-24 in a copy of 01034e0 with only the diodes' w, l and ng changed (the 0.35 um row
is 01034e0 itself, which also ran crossover=2). The rectifier core is the extracted one. Leakage is
one diode off at 1.2 V reverse, ff and 70 C, from a single-device operating point in ngspice with
the kit's mos_ff models.

| Diodes (w, l, fingers) | Leakage (nA) | VMON at tt (V) | slow_cold less tt (mV) | fast_hot less tt (mV) |
|---|---|---|---|---|
| 4 um, 0.35 um, 2 (product) | 0.81 | 0.7677 | +151.8 | -13.8 |
| 4 um, 0.25 um, 2 | 1.24 | 0.8231 | +131.2 | -2.5 |
| 4 um, 0.2 um, 2 | 1.83 | 0.8340 | +110.1 | +11.8 |
| 4 um, 0.13 um, 2 | 8.05 | 0.8383 | +13.8 | +80.4 |
| 2 um, 0.13 um, 1 | 4.03 | 0.7792 | +38.5 | +68.1 |
| 0.3 um, 0.13 um, 1 | 0.89 | 0.3050 | +87.5 | +104.5 |

At the high crossover the product's diodes read 0.7953 V at tt, +154.9 mV at slow_cold and
-18.2 mV at fast_hot; the 0.3 um diodes read 0.3352 V, +90.8 and +100.3 mV.

How much shift the row allows. In four stages VMON rises 27.7 mV between the two typical
crossovers at 1.6 V (0.7677 to 0.7953 V), which lie 0.30 dB apart (-12.82 and -12.52 dBm), so
VMON moves 92 mV/dB there. The four-stage window has to sit inside that 0.30 dB at every corner,
so a shift of about 14 mV (0.15 dB) either way is the most the row tolerates at 1.6 V. The best
geometry (2 um at 0.13 um) still leaves 68 mV (0.74 dB) at fast_hot and leaks four times the
limit of D2. Shorter diodes bring slow_cold in and push fast_hot out, longer ones the reverse. Of
the geometries that leak under a tenth of the 10 nA bleed, the narrow 0.13 um diode leaves 104 mV
at fast_hot and drops VMON to 0.31 V. With the bias starved as it was, no geometry screened here
came within that 14 mV at both corners, so the product keeps its 0.35 um diodes.

Not tried: thresholds that track the corner (a replica of a chain stage setting LO and HI), which
changes the pins, since the specification has the thresholds supplied by the bench.
