# Model bench runs

Command: `signoff sim signoff/harvester.toml model --corner CORNER -j 2`, one corner at a time, 2026-12-24,
with rect_core extracted and the other blocks schematic. tt ran on commit d33e23d, and slow_cold and
fast_hot on the tree committed as 1ba1d7d, whose change to the bench only moved its wave readers into
functions that the sweeps share. Each column below is
what the bench printed at that corner. The fit runs are named `fit_STAGES_mDBM`, with PCE at 5 nA, the RF
pin's fundamental (`vrf`) and third harmonic (`third`), N1 and the PCE drift between the last two windows.
The monitor runs are named by their RF amplitude and bias. `vmon_s*` are the transistors' VMON at the end
of the pce bench's 500 nA decision runs at -10 dBm, and `pce_pct` is their tracked PCE there. The fitted
parameters follow, then the model's figures at -10 dBm, and `error_pts` is the model's tracked PCE less
the transistors'.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| fit_pce_4_m12dbm_pct | 18.228 | 11.469 | 26.737 |
| fit_vrf_4_m12dbm_v | 0.7478 | 0.81128 | 0.67517 |
| fit_third_4_m12dbm_mv | 8.812 | 6.125 | 11.51 |
| fit_n1_4_m12dbm_v | 0.53756 | 0.53821 | 0.53704 |
| fit_drift_4_m12dbm_pct | 0.2616 | 0.4495 | 0.2569 |
| fit_pce_4_m8dbm_pct | 27.47 | 23.841 | 31.844 |
| fit_vrf_4_m8dbm_v | 0.8588 | 0.92752 | 0.78371 |
| fit_third_4_m8dbm_mv | 29.3 | 27.6 | 30.21 |
| fit_n1_4_m8dbm_v | 0.55682 | 0.55799 | 0.55657 |
| fit_drift_4_m8dbm_pct | 0.0212 | 0.04503 | 0.06928 |
| fit_pce_3_m12dbm_pct | 16.653 | 8.3138 | 27.073 |
| fit_vrf_3_m12dbm_v | 0.79899 | 0.85964 | 0.72625 |
| fit_third_3_m12dbm_mv | 6.496 | 3.834 | 9.481 |
| fit_n1_3_m12dbm_v | 0.69423 | 0.6951 | 0.69343 |
| fit_drift_3_m12dbm_pct | 0.1138 | 0.2324 | 0.06573 |
| fit_pce_3_m8dbm_pct | 32.657 | 28.025 | 38.018 |
| fit_vrf_3_m8dbm_v | 0.90489 | 0.97615 | 0.82629 |
| fit_third_3_m8dbm_mv | 28.15 | 25.92 | 29.81 |
| fit_n1_3_m8dbm_v | 0.70334 | 0.70423 | 0.70288 |
| fit_drift_3_m8dbm_pct | 0.03166 | 0.04028 | 0.02569 |
| fit_pce_6_m12dbm_pct | 19.244 | 13.625 | 25.947 |
| fit_vrf_6_m12dbm_v | 0.6623 | 0.73347 | 0.58154 |
| fit_third_6_m12dbm_mv | 12.71 | 9.936 | 14.97 |
| fit_n1_6_m12dbm_v | 0.37596 | 0.37861 | 0.37344 |
| fit_drift_6_m12dbm_pct | 0.1229 | 0.2057 | 0.07946 |
| fit_vmon_600mv_50n_v | 0.89709 | 0.68633 | 1.1662 |
| fit_vmon_600mv_500n_v | 0.49531 | 0.31072 | 0.72808 |
| fit_vmon_750mv_50n_v | 1.4182 | 1.2123 | 1.6809 |
| fit_vmon_750mv_500n_v | 1.002 | 0.82122 | 1.2289 |
| fit_vmon_900mv_50n_v | 1.9438 | 1.7427 | 2.2005 |
| fit_vmon_900mv_500n_v | 1.516 | 1.3398 | 1.7369 |
| vmon_s6_v | 1.1046 | 1.177 | 1.0602 |
| vmon_s4h_v | 1.1444 | 1.2035 | 1.1128 |
| vmon_s4l_v | 1.1445 |  | 1.1128 |
| vmon_s3_v | 1.2691 | 1.3351 | 1.2249 |
| stages | 4 | 3 | 4 |
| pce_pct | 24.968 | 21.153 | 31.126 |
| pce_drift_pct | 0.0813 | 0.07611 | 0.1259 |
| kpump | 0.84794 | 0.8671 | 0.82149 |
| von | 0.38822 | 0.47414 | 0.29922 |
| rpump | 8899.3 | 9098.7 | 8150.7 |
| cin | 2.6891e-13 | 2.6762e-13 | 2.7151e-13 |
| gshunt6 | 1e-09 | 1e-09 | 1e-09 |
| gshunt4 | 9.5217e-07 | 3.2587e-07 | 1e-09 |
| gshunt3 | 2.2114e-06 | 1.2198e-06 | 4.1355e-06 |
| kthird | 0.88224 | 0.92748 | 0.82206 |
| kfirst | 0.18798 | 0.1893 | 0.18672 |
| kmon | 0.8614 | 0.86893 | 0.85131 |
| ismon | 1.5776e-10 | 2.6734e-11 | 1.2109e-09 |
| nmon | 1.7442 | 1.7984 | 1.6646 |
| rmon_5n_kohm | 17765 | 16887 | 17562 |
| rmon_500n_kohm | 180.42 | 169.32 | 196.65 |
| chain_fit_rms | 0.5837 | 0.4728 | 0.6912 |
| monitor_fit_rms_mv | 5.502 | 5.764 | 5.381 |
| model_pce6_pct | 21.512 | 17.734 | 26.023 |
| model_vmon6_500n_v | 1.106 | 1.1947 | 1.0446 |
| model_vrf6_v | 0.69508 | 0.7699 | 0.61221 |
| model_pce4_pct | 24.564 | 19.569 | 30.595 |
| model_vmon4_500n_v | 1.1229 | 1.1903 | 1.0859 |
| model_vrf4_v | 0.8043 | 0.87289 | 0.72926 |
| model_pce3_pct | 27.423 | 20.798 | 35.078 |
| model_vmon3_500n_v | 1.2802 | 1.3575 | 1.2285 |
| model_vrf3_v | 0.85911 | 0.92932 | 0.78155 |
| model_stages | 4 | 3 | 4 |
| model_pce_pct | 24.564 | 20.798 | 30.595 |
| error_pts | -0.4041 | -0.3549 | -0.5317 |
