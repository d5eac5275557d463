# Stress bench: three attempts at the lv rows

The project's own rows stress_lv_vds and stress_lv_vgs (every lv MOS at most 1.5 V, 0 dBm, VSTORE
2.4 V) are missed. These are the three recorded attempts, each a commit, each run with
`signoff sim signoff/harvester.toml stress --corner tt` (attempts 2 and 3 with `--at case=3,4`,
the two settings that were worst in attempt 1) on 2026-12-23, on the extracted core. The text
blocks are the output of `python3 -m tools.stress report` on each run's log, copied here as
printed. Only tt was run for attempts 2 and 3; PCE and VMON were not simulated with either
change, so their cost to the thresholds and to the -10 dBm rows is not known.

| Attempt | Commit | Change | lv peak, case 6 / 4 / 3 / 64346 | Worst lv device | hv_vds, hv_vgs peak |
|---|---|---|---|---|---|
| 1 | 3ebeb7d (the product) | break-before-make ES/EG, split_drive, no limiter | 1.4508 / 1.8217 / 1.8046 / 1.7656 V | xmon.xd1 (cases 4, 3) | 3.2652, 3.2501 V |
| 2 | 1dd57cd | hv nMOS limiter at RF (w=10u l=0.45u, one per polarity) | not run / 1.7051 / 1.7143 / not run | xmon.xd1 | 2.9176, 2.6884 V |
| 3 | the commit that adds this file | attempt 2 and a capacitive divider in the monitor (about 40 fF from M1 and M2 to ground) | not run / 1.5724 / 1.5066 / not run | xs6.xd2 (case 4), xmon.xd1 (case 3) | 2.8934, 2.6764 V |

Analysis. Every lv diode that couples to the RF line sees about twice the RF amplitude, and the
main chain pins that amplitude near VSTORE/2N plus a diode drop, about 0.9 V at 0 dBm in three and
four stages at 2.4 V, so the monitor's first diode sees about 1.8 V. The limiter (attempt 2) takes
0.1 V off, since it starts to conduct only near its 0.7 V threshold. The divider (attempt 3)
brings the monitor below the chain, and the worst device becomes the released idle pair's stage 6
in four stages (1.57 V, still rising 13.6 mV between the last windows). Meeting 1.5 V needs either
hv diodes in the monitor and the idle pair, or a limiter that clamps below 0.75 V; both change VMON
or the PCE near the crossovers, so make thresholds (about 70 minutes on seven cores) and the
decision rows would have to be run again. Neither attempt 2 nor attempt 3 is kept in the product:
each changes the RF input and VMON without closing the rows, and the thresholds, function and PCE
figures were made with attempt 1.

## Attempt 1 (the product, run on 3ebeb7d)

```
stress bench, six stages: 130 devices (40 lv, 90 hv)
peaks from 0.400 to 0.600 us
lv_vds_v = 1.4508
lv_vgs_v = 1.4508
hv_vds_v = 2.7277
hv_vgs_v = 2.4950
worst lv_vds: xdut.xmon.xd4 (sg13_lv_pmos) at 0.5991 us, drain vmon, gate vmon, source xdut.xmon.m2
worst lv_vgs: xdut.xmon.xd4 (sg13_lv_pmos) at 0.5991 us, drain vmon, gate vmon, source xdut.xmon.m2
worst hv_vds: xdut.xmon.xbleeda (sg13_hv_nmos) at 0.5997 us, drain vmon, gate xdut.nb, source 0
worst hv_vgs: xdut.xsplit.xopenb (sg13_hv_pmos) at 0.5529 us, drain xdut.splith, gate xdut.xsplit.egl, source xdut.vmax
peaks moved between the last two windows: lv_vds +2.4 mV, lv_vgs +2.4 mV, hv_vds +13.4 mV, hv_vgs +0.0 mV
b3_min_v = 1.0225
ground switch junction current not measured: the extracted core renames its devices
standard cells not checked, opaque on VDD: xdut.xtap6 (sg13g2_or2_1)
```

```
stress bench, four stages: 130 devices (40 lv, 90 hv)
peaks from 0.400 to 0.600 us
lv_vds_v = 1.8217
lv_vgs_v = 1.8217
hv_vds_v = 3.0056
hv_vgs_v = 2.8899
worst lv_vds: xdut.xmon.xd1 (sg13_lv_pmos) at 0.5997 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst lv_vgs: xdut.xmon.xd1 (sg13_lv_pmos) at 0.5997 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst hv_vds: xdut.xmon.xbleeda (sg13_hv_nmos) at 0.5997 us, drain vmon, gate xdut.nb, source 0
worst hv_vgs: xdut.xcore.xchain.xreleasep (sg13_hv_pmos) at 0.5991 us, drain xdut.xcore.xchain_b5, gate xdut.e4h, source xdut.xcore.t4
peaks moved between the last two windows: lv_vds +5.0 mV, lv_vgs +5.0 mV, hv_vds +16.5 mV, hv_vgs +80.3 mV
b3_min_v = 1.5247
ground switch junction current not measured: the extracted core renames its devices
standard cells not checked, opaque on VDD: xdut.xtap6 (sg13g2_or2_1)
```

```
stress bench, three stages: 130 devices (40 lv, 90 hv)
peaks from 0.400 to 0.600 us
lv_vds_v = 1.8046
lv_vgs_v = 1.8046
hv_vds_v = 2.9749
hv_vgs_v = 2.5309
worst lv_vds: xdut.xmon.xd1 (sg13_lv_pmos) at 0.5997 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst lv_vgs: xdut.xmon.xd1 (sg13_lv_pmos) at 0.5997 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst hv_vds: xdut.xmon.xbleeda (sg13_hv_nmos) at 0.5997 us, drain vmon, gate xdut.nb, source 0
worst hv_vgs: xdut.xcore.xchain.xsplit (sg13_hv_pmos) at 0.5553 us, drain xdut.xcore.xchain_b3, gate xdut.splith, source xdut.xcore.t3
peaks moved between the last two windows: lv_vds +5.9 mV, lv_vgs +5.9 mV, hv_vds +20.0 mV, hv_vgs +0.0 mV
b3_min_v = -0.1327
ground switch junction current not measured: the extracted core renames its devices
standard cells not checked, opaque on VDD: xdut.xtap6 (sg13g2_or2_1)
```

```
stress bench, sequence 6, 4, 3, 4, 6: 130 devices (40 lv, 90 hv)
peaks from 1.200 to 5.500 us
lv_vds_v = 1.7656
lv_vgs_v = 1.7656
hv_vds_v = 3.2652
hv_vgs_v = 3.2501
worst lv_vds: xdut.xcore.xchain.xs6.xd2 (sg13_lv_pmos) at 2.2512 us, drain xdut.xcore.t6, gate xdut.xcore.t6, source xdut.xcore.xchain_xs6_mid
worst lv_vgs: xdut.xcore.xchain.xs6.xd2 (sg13_lv_pmos) at 2.2512 us, drain xdut.xcore.t6, gate xdut.xcore.t6, source xdut.xcore.xchain_xs6_mid
worst hv_vds: xdut.xcore.xchain.xsplit (sg13_hv_pmos) at 2.5058 us, drain xdut.xcore.xchain_b3, gate xdut.splith, source xdut.xcore.t3
worst hv_vgs: xdut.xcore.xchain.xsplit (sg13_hv_pmos) at 2.5058 us, drain xdut.xcore.xchain_b3, gate xdut.splith, source xdut.xcore.t3
in six stages before the first change (0.700 to 1.200 us): lv_vds 1.2635 V, lv_vgs 1.2635 V, hv_vds 2.4996 V, hv_vgs 2.4906 V
b3_min_v = -0.8736
ground switch junction current not measured: the extracted core renames its devices
stage counts in the five phases: 6 4 3 4 6
standard cells not checked, opaque on VDD: xdut.xtap6 (sg13g2_or2_1)
the FSM's d_cosim logic and its sg13g2 buffers sit outside harvester_analog and are not checked
```

## Attempt 2 (1dd57cd)

```
stress bench, four stages: 132 devices (40 lv, 92 hv)
peaks from 0.400 to 0.600 us
lv_vds_v = 1.7051
lv_vgs_v = 1.7051
hv_vds_v = 2.9176
hv_vgs_v = 2.6884
worst lv_vds: xdut.xmon.xd1 (sg13_lv_pmos) at 0.4050 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst lv_vgs: xdut.xmon.xd1 (sg13_lv_pmos) at 0.4050 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst hv_vds: xdut.xmon.xbleeda (sg13_hv_nmos) at 0.4003 us, drain vmon, gate xdut.nb, source 0
worst hv_vgs: xdut.xsplit.xopenb (sg13_hv_pmos) at 0.5978 us, drain xdut.splith, gate xdut.xsplit.egl, source xdut.vmax
peaks moved between the last two windows: lv_vds -0.2 mV, lv_vgs -0.2 mV, hv_vds -7.6 mV, hv_vgs +19.3 mV
b3_min_v = 1.6058
ground switch junction current not measured: the extracted core renames its devices
standard cells not checked, opaque on VDD: xdut.xtap6 (sg13g2_or2_1)
```

```
stress bench, three stages: 132 devices (40 lv, 92 hv)
peaks from 0.400 to 0.600 us
lv_vds_v = 1.7143
lv_vgs_v = 1.7143
hv_vds_v = 2.8810
hv_vgs_v = 2.4856
worst lv_vds: xdut.xmon.xd1 (sg13_lv_pmos) at 0.4049 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst lv_vgs: xdut.xmon.xd1 (sg13_lv_pmos) at 0.4049 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst hv_vds: xdut.xmon.xbleeda (sg13_hv_nmos) at 0.4003 us, drain vmon, gate xdut.nb, source 0
worst hv_vgs: xdut.xcore.xchain.xsplit (sg13_hv_pmos) at 0.4515 us, drain xdut.xcore.xchain_b3, gate xdut.splith, source xdut.xcore.t3
peaks moved between the last two windows: lv_vds -1.0 mV, lv_vgs -1.0 mV, hv_vds -3.5 mV, hv_vgs -0.0 mV
b3_min_v = -0.0862
ground switch junction current not measured: the extracted core renames its devices
standard cells not checked, opaque on VDD: xdut.xtap6 (sg13g2_or2_1)
```

## Attempt 3

```
stress bench, four stages: 132 devices (40 lv, 92 hv)
peaks from 0.400 to 0.600 us
lv_vds_v = 1.5724
lv_vgs_v = 1.5724
hv_vds_v = 2.8934
hv_vgs_v = 2.6764
worst lv_vds: xdut.xcore.xchain.xs6.xd2 (sg13_lv_pmos) at 0.5991 us, drain xdut.xcore.t6, gate xdut.xcore.t6, source xdut.xcore.xchain_xs6_mid
worst lv_vgs: xdut.xcore.xchain.xs6.xd2 (sg13_lv_pmos) at 0.5991 us, drain xdut.xcore.t6, gate xdut.xcore.t6, source xdut.xcore.xchain_xs6_mid
worst hv_vds: xdut.xmon.xbleeda (sg13_hv_nmos) at 0.4004 us, drain vmon, gate xdut.nb, source 0
worst hv_vgs: xdut.xsplit.xopenb (sg13_hv_pmos) at 0.5979 us, drain xdut.splith, gate xdut.xsplit.egl, source xdut.vmax
peaks moved between the last two windows: lv_vds +13.6 mV, lv_vgs +13.6 mV, hv_vds -17.5 mV, hv_vgs +19.2 mV
b3_min_v = 1.6140
ground switch junction current not measured: the extracted core renames its devices
standard cells not checked, opaque on VDD: xdut.xtap6 (sg13g2_or2_1)
```

```
stress bench, three stages: 132 devices (40 lv, 92 hv)
peaks from 0.400 to 0.600 us
lv_vds_v = 1.5066
lv_vgs_v = 1.5066
hv_vds_v = 2.8338
hv_vgs_v = 2.4821
worst lv_vds: xdut.xmon.xd1 (sg13_lv_pmos) at 0.4303 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst lv_vgs: xdut.xmon.xd1 (sg13_lv_pmos) at 0.4303 us, drain xdut.xmon.m1, gate xdut.xmon.m1, source xdut.xmon.mg
worst hv_vds: xdut.xmon.xbleeda (sg13_hv_nmos) at 0.4004 us, drain vmon, gate xdut.nb, source 0
worst hv_vgs: xdut.xcore.xchain.xsplit (sg13_hv_pmos) at 0.4136 us, drain xdut.xcore.xchain_b3, gate xdut.splith, source xdut.xcore.t3
peaks moved between the last two windows: lv_vds -0.0 mV, lv_vgs -0.0 mV, hv_vds -19.7 mV, hv_vgs -0.0 mV
b3_min_v = -0.0827
ground switch junction current not measured: the extracted core renames its devices
standard cells not checked, opaque on VDD: xdut.xtap6 (sg13g2_or2_1)
```

