Clamp: T6 and VMAX peak at 0 dBm, four stages

.include ../spice/rect_core.spice
.include ../spice/monitor.spice
.include ../spice/bias.spice
.include ../spice/level_shift.spice
.include board.inc

* SUPPLIES
vdd vdd 0 {vdd}
vstore vstore 0 {vstore}

* RF
xsource port 0 rf_source prf_dbm={prf_dbm}
xmatch port rf 0 lmatch

* FOUR-STAGE CODE AND PD LOW, FROM VDD
ven4 en4_src 0 {vdd}
ren4 en4_src en4 10k
ren6 0 en6 10k
ren3 0 en3 10k
rpd 0 pd 10k
xls6 en6 e6h e6hb vdd vmax 0 level_shift
xls4 en4 e4h e4hb vdd vmax 0 level_shift
xls3 en3 e3h e3hb vdd vmax 0 level_shift
xlspd pd pdh pdhb vdd vmax 0 level_shift

* RECTIFIERS AND BIAS
xcore rf vstore vmax e6h e6hb e4h e4hb e3h e3hb 0 rect_core
xmon rf vmon nb e4h e3h 0 monitor
xbias ibias nb pdh pdhb vstore 0 bias
xibias vstore ibias bias_source ibias=5n

* PRESETS
* Four active stages step VSTORE/4 each. The idle pair sits between VSTORE and T6,
* which the clamp holds about 0.85 V above VSTORE at 0 dBm.
.ic v(xcore.xchain.n1)={vstore/4} v(xcore.xchain.n2)={vstore/2} v(xcore.t3)={3*vstore/4}
+ v(xcore.xchain.b3)={3*vstore/4} v(xcore.t4)={vstore} v(xcore.xchain.n5)={vstore+0.43}
+ v(xcore.t6)={vstore+0.85} v(vmax)={vstore+0.85} v(xcore.xclamp.mid)={vstore+0.43}
+ v(xcore.xchain.xs1.mid)={vstore/8} v(xcore.xchain.xs2.mid)={3*vstore/8}
+ v(xcore.xchain.xs3.mid)={5*vstore/8} v(xcore.xchain.xs4.mid)={7*vstore/8}
+ v(xcore.xchain.xs5.mid)={vstore+0.21} v(xcore.xchain.xs6.mid)={vstore+0.64}
+ v(vmon)=2.5 v(xmon.o1)=1.2

.control
save v(xcore.t6) v(vmax)
* 868 MHz, 50 steps a cycle, 350 cycles
tran 23.04p 403.2n 0 23.04p

* PEAK OVER THE LAST 40 CYCLES, EARLIER 40 FOR DRIFT
meas tran t6_peak max v(xcore.t6) from=357.1n to=403.2n
meas tran vmax_peak max v(vmax) from=357.1n to=403.2n
meas tran t6_early max v(xcore.t6) from=311.1n to=357.1n
let t6_max_v = t6_peak
if vmax_peak > t6_max_v
  let t6_max_v = vmax_peak
end
let drift_mv = 1000*(t6_peak - t6_early)
echo "T6 peak moved $&drift_mv mV over the last two windows"
echo "t6_max_v = $&t6_max_v"
rusage all
.endc
.end
