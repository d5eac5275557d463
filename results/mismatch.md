# Mismatch of the decision path

Recorded on 2026-12-24 by `make mismatch` (tools/mismatch.py), with signoff's fixed seeds. The rectifier core is the extracted one; every other block is its schematic. These are recorded runs, not CI rows.

## Trip rows at slow_cold and fast_hot (30 samples each)

| Corner | Command | Trip error, low threshold (mV) | Trip error, high threshold (mV) |
|---|---|---|---|
| slow_cold | `signoff sim signoff/harvester.toml trip --corner slow_cold --samples 30 -j 2 --out build/mismatch/trip_slow_cold_rows` | -7.06 to 11.56, sigma 5.04, 3 sigma 15.12 | -6.33 to 12.11, sigma 5.00, 3 sigma 15.00 |
| fast_hot | `signoff sim signoff/harvester.toml trip --corner fast_hot --samples 30 -j 2 --out build/mismatch/trip_fast_hot_rows` | -8.55 to 9.67, sigma 4.91, 3 sigma 14.73 | -7.80 to 10.26, sigma 4.88, 3 sigma 14.64 |

signoff's verdicts at slow_cold:

- row trip_error_lo, met on the schematic: 15.57778 mV (at least -50, at most 50) at slow_cold, 3sigma of 30 samples; 2 values from -14.652 to 15.578
- row trip_error_hi, met on the schematic: 16.11563 mV (at least -50, at most 50) at slow_cold, 3sigma of 30 samples; 2 values from -13.911 to 16.116

signoff's verdicts at fast_hot:

- row trip_error_lo, met on the schematic: -15.83652 mV (at least -50, at most 50) at fast_hot, 3sigma of 30 samples; 2 values from -15.837 to 13.635
- row trip_error_hi, met on the schematic: -15.08566 mV (at least -50, at most 50) at fast_hot, 3sigma of 30 samples; 2 values from -15.086 to 14.204

## VMON in four stages at the typical crossovers (tt, 500 nA, VSTORE 2.0 V)

| Crossover | Samples | VMON (V) | sigma (mV) | Slope (mV/dB) | 3 sigma of VMON (dB) | with the tt trip error (dB) |
|---|---|---|---|---|---|---|
| low | | no figures | | | | |
| high | | no figures | | | | |

Commands:


## Runs without figures

- signoff sim signoff/harvester.toml vmon --corner tt --samples 0 --at crossover=1 --at offset_db=-0.5 -j 1 --out build/mismatch/vmon_tt_low_-0.5_dB: no vmon_v (SIGNOFF ERROR: the deck of bench vmon never uses {offset_db}, which this row or its corners set)
- signoff sim signoff/harvester.toml vmon --corner tt --samples 0 --at crossover=1 --at offset_db=0.5 -j 1 --out build/mismatch/vmon_tt_low_+0.5_dB: no vmon_v (SIGNOFF ERROR: the deck of bench vmon never uses {offset_db}, which this row or its corners set)
- signoff sim signoff/harvester.toml vmon --corner tt --samples 0 --at crossover=2 --at offset_db=-0.5 -j 1 --out build/mismatch/vmon_tt_high_-0.5_dB: no vmon_v (SIGNOFF ERROR: the deck of bench vmon never uses {offset_db}, which this row or its corners set)
- signoff sim signoff/harvester.toml vmon --corner tt --samples 0 --at crossover=2 --at offset_db=0.5 -j 1 --out build/mismatch/vmon_tt_high_+0.5_dB: no vmon_v (SIGNOFF ERROR: the deck of bench vmon never uses {offset_db}, which this row or its corners set)
- signoff sim signoff/harvester.toml vmon --corner tt --samples 30 --at crossover=1 -j 2 --out build/mismatch/vmon_tt_low_samples: unparsed mismatch line: vmon tt crossover=1.0 mismatch: 30 of 30 runs failed: ngspice: Error: RHS "1000*(vmon_v - vmon_early)" invalid, Error: &drift_mv: no such variable. and 1 more; see build/mismatch/vmon_tt_low_samples/spec/vmon/tt_crossover_1.0_sample_1/run.log (Not a sign-off. Schematic of monitor, sg13g2_or2_1, level_shift, split_drive, bias and 2 more; runs in build/mismatch/vmon_tt_low_samples/spec)
- signoff sim signoff/harvester.toml vmon --corner tt --samples 30 --at crossover=2 -j 2 --out build/mismatch/vmon_tt_high_samples: unparsed mismatch line: vmon tt crossover=2.0 mismatch: 30 of 30 runs failed: ngspice: Error: RHS "1000*(vmon_v - vmon_early)" invalid, Error: &drift_mv: no such variable. and 1 more; see build/mismatch/vmon_tt_high_samples/spec/vmon/tt_crossover_2.0_sample_1/run.log (Not a sign-off. Schematic of monitor, sg13g2_or2_1, level_shift, split_drive, bias and 2 more; runs in build/mismatch/vmon_tt_high_samples/spec)
