# Crossings

Each block's shortest bench at the crossings of the specification's ranges, written on 2026-12-24 by tools/crossings.py (make crossings; with --resume it reads back runs kept in build/crossings by an earlier call) (`benches/crossings.toml`). The rectifier core is the extracted one; every other block is its schematic. Limits are the specification's and the project's rows; the power rows are set at the typical corner only and are printed here for information.

| Crossing | Process | VDD | T | Passives | VSTORE |
|---|---|---|---|---|---|
| slow_cold_1v6 | ss | 1.08 V | 0 C | wcs | 1.6 V |
| slow_cold_2v4 | ss | 1.08 V | 0 C | wcs | 2.4 V |
| fast_hot_low_vdd | ff | 1.08 V | 70 C | bcs | 1.6 V |
| slow_bcs_passives | ss | 1.08 V | 0 C | bcs | 2.0 V |
| fast_wcs_passives | ff | 1.32 V | 70 C | wcs | 2.0 V |

| Bench | Crossing | Command | Figure | Value | Limit | Result |
|---|---|---|---|---|---|---|
| startup | slow_cold_1v6 | `signoff sim benches/crossings.toml startup --corner slow_cold_1v6 --samples 0 --out build/crossings/startup_slow_cold_1v6` | vmax_short_mv | 1.733 | at most 100 | met |
| startup | slow_cold_2v4 | `signoff sim benches/crossings.toml startup --corner slow_cold_2v4 --samples 0 --out build/crossings/startup_slow_cold_2v4` | vmax_short_mv | 1.732 | at most 100 | met |
| startup | fast_hot_low_vdd | `signoff sim benches/crossings.toml startup --corner fast_hot_low_vdd --samples 0 --out build/crossings/startup_fast_hot_low_vdd` | vmax_short_mv | 0.009264 | at most 100 | met |
| startup | slow_bcs_passives | `signoff sim benches/crossings.toml startup --corner slow_bcs_passives --samples 0 --out build/crossings/startup_slow_bcs_passives` | vmax_short_mv | 0.04683 | at most 100 | met |
| startup | fast_wcs_passives | `signoff sim benches/crossings.toml startup --corner fast_wcs_passives --samples 0 --out build/crossings/startup_fast_wcs_passives` | vmax_short_mv | 0.01062 | at most 100 | met |
| wake | slow_cold_1v6 | `signoff sim benches/crossings.toml wake --corner slow_cold_1v6 --samples 0 --out build/crossings/wake_slow_cold_1v6` | t_us | 25.69 | at most 50 | met |
| wake | slow_cold_2v4 | `signoff sim benches/crossings.toml wake --corner slow_cold_2v4 --samples 0 --out build/crossings/wake_slow_cold_2v4` | t_us | 23.75 | at most 50 | met |
| wake | fast_hot_low_vdd | `signoff sim benches/crossings.toml wake --corner fast_hot_low_vdd --samples 0 --out build/crossings/wake_fast_hot_low_vdd` | t_us | 18.15 | at most 50 | met |
| wake | slow_bcs_passives | `signoff sim benches/crossings.toml wake --corner slow_bcs_passives --samples 0 --out build/crossings/wake_slow_bcs_passives` | t_us | 24.7 | at most 50 | met |
| wake | fast_wcs_passives | `signoff sim benches/crossings.toml wake --corner fast_wcs_passives --samples 0 --out build/crossings/wake_fast_wcs_passives` | t_us | 17.69 | at most 50 | met |
| trip | slow_cold_1v6 | `signoff sim benches/crossings.toml trip --corner slow_cold_1v6 --samples 0 --out build/crossings/trip_slow_cold_1v6` | lo_error_mv | 1.478 | -50 to 50 | met |
| trip | slow_cold_1v6 | `signoff sim benches/crossings.toml trip --corner slow_cold_1v6 --samples 0 --out build/crossings/trip_slow_cold_1v6` | hi_error_mv | 2.87 | -50 to 50 | met |
| trip | slow_cold_2v4 | `signoff sim benches/crossings.toml trip --corner slow_cold_2v4 --samples 0 --out build/crossings/trip_slow_cold_2v4` | lo_error_mv | -0.429 | -50 to 50 | met |
| trip | slow_cold_2v4 | `signoff sim benches/crossings.toml trip --corner slow_cold_2v4 --samples 0 --out build/crossings/trip_slow_cold_2v4` | hi_error_mv | 0.373 | -50 to 50 | met |
| trip | fast_hot_low_vdd | `signoff sim benches/crossings.toml trip --corner fast_hot_low_vdd --samples 0 --out build/crossings/trip_fast_hot_low_vdd` | lo_error_mv | -0.135 | -50 to 50 | met |
| trip | fast_hot_low_vdd | `signoff sim benches/crossings.toml trip --corner fast_hot_low_vdd --samples 0 --out build/crossings/trip_fast_hot_low_vdd` | hi_error_mv | 1.436 | -50 to 50 | met |
| trip | slow_bcs_passives | `signoff sim benches/crossings.toml trip --corner slow_bcs_passives --samples 0 --out build/crossings/trip_slow_bcs_passives` | lo_error_mv | 0.512 | -50 to 50 | met |
| trip | slow_bcs_passives | `signoff sim benches/crossings.toml trip --corner slow_bcs_passives --samples 0 --out build/crossings/trip_slow_bcs_passives` | hi_error_mv | 1.147 | -50 to 50 | met |
| trip | fast_wcs_passives | `signoff sim benches/crossings.toml trip --corner fast_wcs_passives --samples 0 --out build/crossings/trip_fast_wcs_passives` | lo_error_mv | -1.097 | -50 to 50 | met |
| trip | fast_wcs_passives | `signoff sim benches/crossings.toml trip --corner fast_wcs_passives --samples 0 --out build/crossings/trip_fast_wcs_passives` | hi_error_mv | -0.438 | -50 to 50 | met |
| clamp | slow_cold_1v6 | `signoff sim benches/crossings.toml clamp --corner slow_cold_1v6 --samples 0 --out build/crossings/clamp_slow_cold_1v6 --at prf_dbm=0 --at setting=4` | t6_max_v | 2.309 | at most 3.3 | met |
| clamp | slow_cold_1v6 | `signoff sim benches/crossings.toml clamp --corner slow_cold_1v6 --samples 0 --out build/crossings/clamp_slow_cold_1v6 --at prf_dbm=0 --at setting=4` | vmax_short_mv | 0 | at most 100 | met |
| clamp | slow_cold_2v4 | `signoff sim benches/crossings.toml clamp --corner slow_cold_2v4 --samples 0 --out build/crossings/clamp_slow_cold_2v4 --at prf_dbm=0 --at setting=4` | t6_max_v | 3.109 | at most 3.3 | met |
| clamp | slow_cold_2v4 | `signoff sim benches/crossings.toml clamp --corner slow_cold_2v4 --samples 0 --out build/crossings/clamp_slow_cold_2v4 --at prf_dbm=0 --at setting=4` | vmax_short_mv | 0 | at most 100 | met |
| clamp | fast_hot_low_vdd | `signoff sim benches/crossings.toml clamp --corner fast_hot_low_vdd --samples 0 --out build/crossings/clamp_fast_hot_low_vdd --at prf_dbm=0 --at setting=4` | t6_max_v | 2.068 | at most 3.3 | met |
| clamp | fast_hot_low_vdd | `signoff sim benches/crossings.toml clamp --corner fast_hot_low_vdd --samples 0 --out build/crossings/clamp_fast_hot_low_vdd --at prf_dbm=0 --at setting=4` | vmax_short_mv | 0 | at most 100 | met |
| clamp | slow_bcs_passives | `signoff sim benches/crossings.toml clamp --corner slow_bcs_passives --samples 0 --out build/crossings/clamp_slow_bcs_passives --at prf_dbm=0 --at setting=4` | t6_max_v | 2.701 | at most 3.3 | met |
| clamp | slow_bcs_passives | `signoff sim benches/crossings.toml clamp --corner slow_bcs_passives --samples 0 --out build/crossings/clamp_slow_bcs_passives --at prf_dbm=0 --at setting=4` | vmax_short_mv | 0 | at most 100 | met |
| clamp | fast_wcs_passives | `signoff sim benches/crossings.toml clamp --corner fast_wcs_passives --samples 0 --out build/crossings/clamp_fast_wcs_passives --at prf_dbm=0 --at setting=4` | t6_max_v | 2.471 | at most 3.3 | met |
| clamp | fast_wcs_passives | `signoff sim benches/crossings.toml clamp --corner fast_wcs_passives --samples 0 --out build/crossings/clamp_fast_wcs_passives --at prf_dbm=0 --at setting=4` | vmax_short_mv | 0 | at most 100 | met |
| core | slow_cold_1v6 | `signoff sim benches/crossings.toml core --corner slow_cold_1v6 --samples 0 --out build/crossings/core_slow_cold_1v6 --at prf_dbm=-10` | pce_pct | 17.2 | at least 15 | met |
| core | slow_cold_1v6 | `signoff sim benches/crossings.toml core --corner slow_cold_1v6 --samples 0 --out build/crossings/core_slow_cold_1v6 --at prf_dbm=-10` | pce_drift_pct | 0.03991 | at most 1 | met |
| core | slow_cold_2v4 | `signoff sim benches/crossings.toml core --corner slow_cold_2v4 --samples 0 --out build/crossings/core_slow_cold_2v4 --at prf_dbm=-10` | pce_pct | 11.06 | at least 15 | missed |
| core | slow_cold_2v4 | `signoff sim benches/crossings.toml core --corner slow_cold_2v4 --samples 0 --out build/crossings/core_slow_cold_2v4 --at prf_dbm=-10` | pce_drift_pct | 0.008528 | at most 1 | met |
| core | fast_hot_low_vdd | `signoff sim benches/crossings.toml core --corner fast_hot_low_vdd --samples 0 --out build/crossings/core_fast_hot_low_vdd --at prf_dbm=-10` | pce_pct | 30.35 | at least 15 | met |
| core | fast_hot_low_vdd | `signoff sim benches/crossings.toml core --corner fast_hot_low_vdd --samples 0 --out build/crossings/core_fast_hot_low_vdd --at prf_dbm=-10` | pce_drift_pct | 0.02119 | at most 1 | met |
| core | slow_bcs_passives | `signoff sim benches/crossings.toml core --corner slow_bcs_passives --samples 0 --out build/crossings/core_slow_bcs_passives --at prf_dbm=-10` | pce_pct | 12.85 | at least 15 | missed |
| core | slow_bcs_passives | `signoff sim benches/crossings.toml core --corner slow_bcs_passives --samples 0 --out build/crossings/core_slow_bcs_passives --at prf_dbm=-10` | pce_drift_pct | 0.006709 | at most 1 | met |
| core | fast_wcs_passives | `signoff sim benches/crossings.toml core --corner fast_wcs_passives --samples 0 --out build/crossings/core_fast_wcs_passives --at prf_dbm=-10` | pce_pct | 32.13 | at least 15 | met |
| core | fast_wcs_passives | `signoff sim benches/crossings.toml core --corner fast_wcs_passives --samples 0 --out build/crossings/core_fast_wcs_passives --at prf_dbm=-10` | pce_drift_pct | 0.01836 | at most 1 | met |
| sens | slow_cold_1v6 | `signoff sim benches/crossings.toml sens --corner slow_cold_1v6 --samples 0 --out build/crossings/sens_slow_cold_1v6 --at prf_dbm=-14` | pout_uw | 2.447 | at least 0.5 | met |
| sens | slow_cold_1v6 | `signoff sim benches/crossings.toml sens --corner slow_cold_1v6 --samples 0 --out build/crossings/sens_slow_cold_1v6 --at prf_dbm=-14` | pout_drift_pct | 0.8939 | -1 to 1 | met |
| sens | slow_cold_2v4 | `signoff sim benches/crossings.toml sens --corner slow_cold_2v4 --samples 0 --out build/crossings/sens_slow_cold_2v4 --at prf_dbm=-14` | pout_uw | 1.758 | at least 0.5 | met |
| sens | slow_cold_2v4 | `signoff sim benches/crossings.toml sens --corner slow_cold_2v4 --samples 0 --out build/crossings/sens_slow_cold_2v4 --at prf_dbm=-14` | pout_drift_pct | 7.565 | -1 to 1 | missed |
| sens | fast_hot_low_vdd | `signoff sim benches/crossings.toml sens --corner fast_hot_low_vdd --samples 0 --out build/crossings/sens_fast_hot_low_vdd --at prf_dbm=-14` | pout_uw | 8.345 | at least 0.5 | met |
| sens | fast_hot_low_vdd | `signoff sim benches/crossings.toml sens --corner fast_hot_low_vdd --samples 0 --out build/crossings/sens_fast_hot_low_vdd --at prf_dbm=-14` | pout_drift_pct | 0.02913 | -1 to 1 | met |
| sens | slow_bcs_passives | `signoff sim benches/crossings.toml sens --corner slow_bcs_passives --samples 0 --out build/crossings/sens_slow_bcs_passives --at prf_dbm=-14` | pout_uw | 1.876 | at least 0.5 | met |
| sens | slow_bcs_passives | `signoff sim benches/crossings.toml sens --corner slow_bcs_passives --samples 0 --out build/crossings/sens_slow_bcs_passives --at prf_dbm=-14` | pout_drift_pct | 1.944 | -1 to 1 | missed |
| sens | fast_wcs_passives | `signoff sim benches/crossings.toml sens --corner fast_wcs_passives --samples 0 --out build/crossings/sens_fast_wcs_passives --at prf_dbm=-14` | pout_uw | 9.408 | at least 0.5 | met |
| sens | fast_wcs_passives | `signoff sim benches/crossings.toml sens --corner fast_wcs_passives --samples 0 --out build/crossings/sens_fast_wcs_passives --at prf_dbm=-14` | pout_drift_pct | 0.05058 | -1 to 1 | met |
| power | slow_cold_1v6 | `signoff sim benches/crossings.toml power --corner slow_cold_1v6 --samples 0 --out build/crossings/power_slow_cold_1v6` | active_nw | nan | at most 100 | no value (row at tt only) |
| power | slow_cold_1v6 | `signoff sim benches/crossings.toml power --corner slow_cold_1v6 --samples 0 --out build/crossings/power_slow_cold_1v6` | pd_nw | nan | at most 10 | no value (row at tt only) |
| power | slow_cold_1v6 | | | | | no figures: Not a sign-off. Schematic of monitor, sg13g2_or2_1, level_shift, split_drive, bias and 16 more; runs in build/crossings/power_slow_cold_1v6/spec |
| power | slow_cold_2v4 | `signoff sim benches/crossings.toml power --corner slow_cold_2v4 --samples 0 --out build/crossings/power_slow_cold_2v4` | active_nw | nan | at most 100 | no value (row at tt only) |
| power | slow_cold_2v4 | `signoff sim benches/crossings.toml power --corner slow_cold_2v4 --samples 0 --out build/crossings/power_slow_cold_2v4` | pd_nw | nan | at most 10 | no value (row at tt only) |
| power | slow_cold_2v4 | | | | | no figures: Not a sign-off. Schematic of monitor, sg13g2_or2_1, level_shift, split_drive, bias and 16 more; runs in build/crossings/power_slow_cold_2v4/spec |
| power | fast_hot_low_vdd | `signoff sim benches/crossings.toml power --corner fast_hot_low_vdd --samples 0 --out build/crossings/power_fast_hot_low_vdd` | active_nw | 246.6 | at most 100 | missed (row at tt only) |
| power | fast_hot_low_vdd | `signoff sim benches/crossings.toml power --corner fast_hot_low_vdd --samples 0 --out build/crossings/power_fast_hot_low_vdd` | pd_nw | 158.8 | at most 10 | missed (row at tt only) |
| power | slow_bcs_passives | `signoff sim benches/crossings.toml power --corner slow_bcs_passives --samples 0 --out build/crossings/power_slow_bcs_passives` | active_nw | nan | at most 100 | no value (row at tt only) |
| power | slow_bcs_passives | `signoff sim benches/crossings.toml power --corner slow_bcs_passives --samples 0 --out build/crossings/power_slow_bcs_passives` | pd_nw | nan | at most 10 | no value (row at tt only) |
| power | slow_bcs_passives | | | | | no figures: Not a sign-off. Schematic of monitor, sg13g2_or2_1, level_shift, split_drive, bias and 16 more; runs in build/crossings/power_slow_bcs_passives/spec |
| power | fast_wcs_passives | `signoff sim benches/crossings.toml power --corner fast_wcs_passives --samples 0 --out build/crossings/power_fast_wcs_passives` | active_nw | 380.6 | at most 100 | missed (row at tt only) |
| power | fast_wcs_passives | `signoff sim benches/crossings.toml power --corner fast_wcs_passives --samples 0 --out build/crossings/power_fast_wcs_passives` | pd_nw | 241.6 | at most 10 | missed (row at tt only) |
