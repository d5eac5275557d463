# Mismatch of the decision path

Recorded on 2026-12-24 by `make mismatch` (tools/mismatch.py), with signoff's fixed seeds. The rectifier core is the extracted one; every other block is its schematic. These are recorded runs, not CI rows.

## Trip rows at slow_cold and fast_hot (30 samples each)

| Corner | Command | Trip error, low threshold (mV) | Trip error, high threshold (mV) |
|---|---|---|---|
| slow_cold | `signoff sim signoff/harvester.toml trip --corner slow_cold --samples 30 -j 6 --out build/mismatch/trip_slow_cold_rows` | -7.06 to 11.56, sigma 5.04, 3 sigma 15.12 | -6.33 to 12.11, sigma 5.00, 3 sigma 15.00 |
| fast_hot | `signoff sim signoff/harvester.toml trip --corner fast_hot --samples 30 -j 6 --out build/mismatch/trip_fast_hot_rows` | -8.55 to 9.65, sigma 4.91, 3 sigma 14.73 | -7.80 to 10.26, sigma 4.88, 3 sigma 14.64 |

signoff's verdicts at slow_cold:

- row trip_error_lo, met on the schematic: 15.57778 mV (at least -50, at most 50) at slow_cold, 3sigma of 30 samples; 2 values from -14.652 to 15.578
- row trip_error_hi, met on the schematic: 16.11556 mV (at least -50, at most 50) at slow_cold, 3sigma of 30 samples; 2 values from -13.911 to 16.116

signoff's verdicts at fast_hot:

- row trip_error_lo, met on the schematic: -15.83365 mV (at least -50, at most 50) at fast_hot, 3sigma of 30 samples; 2 values from -15.834 to 13.627
- row trip_error_hi, met on the schematic: -15.09069 mV (at least -50, at most 50) at fast_hot, 3sigma of 30 samples; 2 values from -15.091 to 14.213

## VMON in four stages at the typical crossovers (tt, 500 nA, VSTORE 2.0 V)

| Crossover | Samples | VMON (V) | sigma (mV) | Slope (mV/dB) | 3 sigma of VMON (dB) | with the tt trip error (dB) |
|---|---|---|---|---|---|---|
| low | 30 | 0.9978 to 1.0457 | 10.60 | 90.6 | 0.35 | 0.39 (trip sigma 5.04 mV, the worse of slow_cold and fast_hot) |
| high | 30 | 1.0240 to 1.0723 | 10.70 | 87.8 | 0.37 | 0.40 (trip sigma 5.00 mV, the worse of slow_cold and fast_hot) |

Commands:

- `signoff sim signoff/harvester.toml vmon --corner tt --samples 30 --at crossover=1 -j 6 --out build/mismatch/vmon_tt_low_samples`
- `signoff sim signoff/harvester.toml vmon --corner tt --samples 0 --at crossover=1 --at offset_db=-0.5 -j 1 --out build/mismatch/vmon_tt_low_-0.5_dB`: VMON 0.9731 V
- `signoff sim signoff/harvester.toml vmon --corner tt --samples 0 --at crossover=1 --at offset_db=0.5 -j 1 --out build/mismatch/vmon_tt_low_+0.5_dB`: VMON 1.0637 V
- `signoff sim signoff/harvester.toml vmon --corner tt --samples 30 --at crossover=2 -j 6 --out build/mismatch/vmon_tt_high_samples`
- `signoff sim signoff/harvester.toml vmon --corner tt --samples 0 --at crossover=2 --at offset_db=-0.5 -j 1 --out build/mismatch/vmon_tt_high_-0.5_dB`: VMON 1.0010 V
- `signoff sim signoff/harvester.toml vmon --corner tt --samples 0 --at crossover=2 --at offset_db=0.5 -j 1 --out build/mismatch/vmon_tt_high_+0.5_dB`: VMON 1.0888 V
