Three stages by the T3 tap alone against the two halves in parallel, -6 dBm

.include ../spice/rect_core.spice
.include ../spice/monitor.spice
.include ../spice/bias.spice
.include ../spice/level_shift.spice
.include board.inc

.param prf_recorded = -6
.csparam pavail = {1e-3*pow(10, prf_recorded/10)}
.csparam vheld = {vstore}

* TAPPED CORE
* The chain is not split. T3 feeds VSTORE while stages 4 to 6 pump on from T3 into the
* clamp, with the T6 switch off.
.subckt tapped_core RF VSTORE VMAX E6H E6HB E4H E4HB E3H E3HB VSS
xs1 VSS N1 RF VSS dickson_stage
xs2 N1 N2 RF VSS dickson_stage
xs3 N2 T3 RF VSS dickson_stage
xs4 T3 T4 RF VSS dickson_stage
xs5 T4 N5 RF VSS dickson_stage
xs6 N5 T6 RF VSS dickson_stage
xtap3 T3 VSTORE E3HB VMAX tap_switch
xtap4 T4 VSTORE E4HB VMAX tap_switch
xtap6 T6 VSTORE E6HB VMAX tap_switch
xclamp T6 VSTORE VSS clamp
xmax T6 VSTORE VMAX E6HB VSS max_select
cwire_rf RF VSS 10f     ; RF line along six stages, as in dickson6
.ends tapped_core

* SUPPLIES
vdd vdd 0 {vdd}
vsplit vstore_split 0 {vstore}
vtapped vstore_tapped 0 {vstore}

* SPLIT THREE STAGES (THE PRODUCT): EN6 AND EN3 HIGH
xsource_s port_s 0 rf_source prf_dbm={prf_recorded}
xmatch_s port_s rf_s 0 lmatch
vhigh_s high_src_s 0 {vdd}
rhigh6_s high_src_s e6_s 10k
rhigh3_s high_src_s e3_s 10k
rlow4_s 0 e4_s 10k
rpd_s 0 pd_s 10k
xls6_s e6_s e6h_s e6hb_s vdd vmax_s 0 level_shift
xls4_s e4_s e4h_s e4hb_s vdd vmax_s 0 level_shift
xls3_s e3_s e3h_s e3hb_s vdd vmax_s 0 level_shift
xlspd_s pd_s pdh_s pdhb_s vdd vmax_s 0 level_shift
xcore_s rf_s vstore_split vmax_s e6h_s e6hb_s e4h_s e4hb_s e3h_s e3hb_s 0 rect_core
xmon_s rf_s vmon_s nb_s e4h_s e3h_s 0 monitor
xbias_s ibias_s nb_s pdh_s pdhb_s vstore_split 0 bias
xibias_s vstore_split ibias_s bias_source ibias=5n

* TAPPED THREE STAGES: EN3 HIGH ONLY
xsource_t port_t 0 rf_source prf_dbm={prf_recorded}
xmatch_t port_t rf_t 0 lmatch
vhigh_t high_src_t 0 {vdd}
rhigh3_t high_src_t e3_t 10k
rlow6_t 0 e6_t 10k
rlow4_t 0 e4_t 10k
rpd_t 0 pd_t 10k
xls6_t e6_t e6h_t e6hb_t vdd vmax_t 0 level_shift
xls4_t e4_t e4h_t e4hb_t vdd vmax_t 0 level_shift
xls3_t e3_t e3h_t e3hb_t vdd vmax_t 0 level_shift
xlspd_t pd_t pdh_t pdhb_t vdd vmax_t 0 level_shift
xcore_t rf_t vstore_tapped vmax_t e6h_t e6hb_t e4h_t e4hb_t e3h_t e3hb_t 0 tapped_core
xmon_t rf_t vmon_t nb_t e4h_t e3h_t 0 monitor
xbias_t ibias_t nb_t pdh_t pdhb_t vstore_tapped 0 bias
xibias_t vstore_tapped ibias_t bias_source ibias=5n

* PRESETS
* Split: two chains of VSTORE/3 steps. Tapped: the values it settles to at VSTORE 2.0 V,
* where T3 sits below VSTORE because the idle stages draw more than the lower three deliver.
.ic v(xcore_s.xchain.n1)={vstore/3} v(xcore_s.xchain.n2)={2*vstore/3} v(xcore_s.t3)={vstore}
+ v(xcore_s.xchain.b3)=0 v(xcore_s.t4)={vstore/3} v(xcore_s.xchain.n5)={2*vstore/3}
+ v(xcore_s.t6)={vstore} v(vmax_s)={vstore} v(xcore_s.xclamp.mid)={vstore}
+ v(xcore_s.xchain.xs1.mid)={vstore/6} v(xcore_s.xchain.xs2.mid)={vstore/2}
+ v(xcore_s.xchain.xs3.mid)={5*vstore/6} v(xcore_s.xchain.xs4.mid)={vstore/6}
+ v(xcore_s.xchain.xs5.mid)={vstore/2} v(xcore_s.xchain.xs6.mid)={5*vstore/6}
+ v(vmon_s)=2.7 v(xmon_s.o1)=1.3
.ic v(xcore_t.n1)={vstore-1.31} v(xcore_t.n2)={vstore-0.68} v(xcore_t.t3)={vstore-0.02}
+ v(xcore_t.t4)={vstore+0.24} v(xcore_t.n5)={vstore+0.46} v(xcore_t.t6)={vstore+0.74}
+ v(vmax_t)={vstore+0.75} v(xcore_t.xclamp.mid)={vstore+0.37}
+ v(xcore_t.xs1.mid)={vstore-1.62} v(xcore_t.xs2.mid)={vstore-0.99} v(xcore_t.xs3.mid)={vstore-0.36}
+ v(xcore_t.xs4.mid)={vstore+0.13} v(xcore_t.xs5.mid)={vstore+0.36} v(xcore_t.xs6.mid)={vstore+0.58}
+ v(vmon_t)=2.7 v(xmon_t.o1)=1.3

.control
save i(vsplit) i(vtapped)
* 868 MHz, 50 steps a cycle, 700 cycles
tran 23.04p 806.5n 0 23.04p

* PCE OVER THE LAST 100 CYCLES, EARLIER 100 FOR DRIFT
meas tran isplit avg i(vsplit) from=691.3n to=806.5n
meas tran itapped avg i(vtapped) from=691.3n to=806.5n
meas tran isplit_early avg i(vsplit) from=576.0n to=691.3n
meas tran itapped_early avg i(vtapped) from=576.0n to=691.3n
let pce_split_pct = 100*vheld*isplit/pavail
let pce_tapped_pct = 100*vheld*itapped/pavail
let loss_pts = pce_split_pct - pce_tapped_pct
let split_moved = 100*(isplit - isplit_early)/isplit
let tapped_moved = 100*(itapped - itapped_early)/itapped
echo "Output currents moved $&split_moved % (split) and $&tapped_moved % (tapped) over the last two windows"
echo "pce_split_pct = $&pce_split_pct"
echo "pce_tapped_pct = $&pce_tapped_pct"
echo "loss_pts = $&loss_pts"
rusage all
.endc
.end
