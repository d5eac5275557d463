Clamp and VMAX at 0 dBm: T6 and VMAX peak, and VMAX's shortfall below the higher of T6 and VSTORE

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

* CODE FOR THE SETTING (6, 4 OR 3), PD LOW, FROM VDD
.param en4 = {setting == 4 ? 1 : 0}
.param en3 = {setting == 3 ? 1 : 0}
.param e6 = {setting == 4 ? 0 : 1}
ve6 e6_src 0 {e6*vdd}
ve4 e4_src 0 {en4*vdd}
ve3 e3_src 0 {en3*vdd}
re6 e6_src e6 10k
re4 e4_src en4 10k
re3 e3_src en3 10k
reg e3_src eg 10k
rpd 0 pd 10k
xls6 e6 e6h e6hb vdd vmax 0 level_shift
xls4 en4 e4h e4hb vdd vmax 0 level_shift
xls3 en3 e3h e3hb vdd vmax 0 level_shift
xlsg eg egh eghb vdd vmax 0 level_shift
xlspd pd pdh pdhb vdd vmax 0 level_shift

* RECTIFIERS AND BIAS
xcore rf vstore vmax n1 e6hb e4h e4hb e3h e3hb egh 0 rect_core
xmon rf vmon nb n1 e4h e4hb e3h e3hb 0 monitor
xbias ibias nb pdh pdhb vstore 0 bias
xibias vstore ibias bias_source ibias=5n

* PRESETS
* Six stages step VSTORE/6 and three are two chains of VSTORE/3 steps. In four stages the idle
* pair sits between VSTORE and T6, which the clamp holds about 0.85 V above VSTORE at 0 dBm.
.param nstages = {setting == 4 ? 4 : 6}
.param v1 = {setting == 3 ? vstore/3 : vstore/nstages}
.param v2 = {setting == 3 ? 2*vstore/3 : 2*vstore/nstages}
.param v3 = {setting == 3 ? vstore : 3*vstore/nstages}
.param b3 = {setting == 3 ? 0 : v3}
.param v4 = {setting == 3 ? vstore/3 : 4*vstore/nstages}
.param v5 = {setting == 3 ? 2*vstore/3 : setting == 4 ? vstore+0.43 : 5*vstore/6}
.param v6 = {setting == 4 ? vstore+0.85 : vstore}
.param b5 = {setting == 4 ? vstore : v4}
.ic v(n1)={v1} v(xcore.xchain.n2)={v2} v(xcore.t3)={v3} v(xcore.xchain.b3)={b3} v(xcore.t4)={v4}
+ v(xcore.xchain.b5)={b5} v(xcore.xchain.n5)={v5} v(xcore.t6)={v6} v(vmax)={v6} v(xcore.xclamp.mid)={(vstore+v6)/2}
+ v(xcore.xchain.xs1.mid)={v1/2} v(xcore.xchain.xs2.mid)={(v1+v2)/2} v(xcore.xchain.xs3.mid)={(v2+v3)/2}
+ v(xcore.xchain.xs4.mid)={(b3+v4)/2} v(xcore.xchain.xs5.mid)={(b5+v5)/2} v(xcore.xchain.xs6.mid)={(v5+v6)/2}
+ v(vmon)=2.5 v(xmon.o1)=1.2

* The kit's MOS models get no gmin, so at slow_cold the chain of off diodes failed its operating
* point without a 100 GOhm shunt at every node.
.option rshunt=1e11

.control
save v(xcore.t6) v(vmax) v(vstore)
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

* VMAX SHORTFALL
let higher = (v(xcore.t6)+v(vstore))/2 + abs(v(xcore.t6)-v(vstore))/2
let short = higher - v(vmax)
meas tran short_peak max short from=357.1n to=403.2n
* VMAX above the higher of the two is no shortfall.
let vmax_short_mv = 0
if short_peak > 0
  let vmax_short_mv = 1000*short_peak
end
echo "vmax_short_mv = $&vmax_short_mv"
rusage all
.endc
.end
