T3-switch and clamp currents in one setting

.include ../spice/dickson6.spice
.include ../spice/tap_switch.spice
.include ../spice/clamp.spice
.include ../spice/max_select.spice
.include ../spice/monitor.spice
.include ../spice/bias.spice
.include ../spice/level_shift.spice
.include board.inc

* CODE FOR THE SETTING (6, 4 OR 3)
.param en4 = {setting == 4 ? 1 : 0}
.param en3 = {setting == 3 ? 1 : 0}
.param e6 = {setting == 4 ? 0 : 1}

* SUPPLIES
vdd vdd 0 {vdd}
vstore vstore 0 {vstore}

* RF
xsource port 0 rf_source prf_dbm={prf_dbm}
xmatch port rf 0 lmatch

* CONTROLS FROM VDD, PD LOW
ve6 e6_src 0 {e6*vdd}
ve4 e4_src 0 {en4*vdd}
ve3 e3_src 0 {en3*vdd}
re6 e6_src e6 10k
re4 e4_src e4 10k
re3 e3_src e3 10k
rpd 0 pd 10k
xls6 e6 e6h e6hb vdd vmax 0 level_shift
xls4 e4 e4h e4hb vdd vmax 0 level_shift
xls3 e3 e3h e3hb vdd vmax 0 level_shift
xlspd pd pdh pdhb vdd vmax 0 level_shift

* CORE
* The rect_core connection, opened at the VSTORE pins of the T3 switch and the clamp
* for two ammeters, so no source sits inside a cell.
xchain rf t3 t4 t6 e3h e4h e4hb 0 dickson6
xtap3 t3 vstore_t3 e3hb vmax tap_switch
xtap4 t4 vstore e4hb vmax tap_switch
xtap6 t6 vstore e6hb vmax tap_switch
xclamp t6 vstore_clamp 0 clamp
xmax t6 vstore vmax e6hb 0 max_select
vammeter_t3 vstore_t3 vstore 0
vammeter_clamp vstore_clamp vstore 0

* MONITOR AND BIAS
xmon rf vmon nb e4h e3h 0 monitor
xbias ibias nb pdh pdhb vstore 0 bias
xibias vstore ibias bias_source ibias=5n

* PRESETS
* Six stages step VSTORE/6 and four VSTORE/4, with the idle pair of four stages at VSTORE
* with no step across it. Three stages are two chains of VSTORE/3 steps from 0 V and from B3.
.param nstages = {setting == 4 ? 4 : 6}
.param v1 = {setting == 3 ? vstore/3 : vstore/nstages}
.param v2 = {setting == 3 ? 2*vstore/3 : 2*vstore/nstages}
.param v3 = {setting == 3 ? vstore : 3*vstore/nstages}
.param b3 = {setting == 3 ? 0 : v3}
.param v4 = {setting == 3 ? vstore/3 : 4*vstore/nstages}
.param v5 = {setting == 3 ? 2*vstore/3 : setting == 4 ? vstore : 5*vstore/6}
.param v6 = {vstore}
.ic v(xchain.n1)={v1} v(xchain.n2)={v2} v(t3)={v3} v(xchain.b3)={b3} v(t4)={v4}
+ v(xchain.n5)={v5} v(t6)={v6} v(vmax)={v6} v(xclamp.mid)={(vstore+v6)/2}
+ v(xchain.xs1.mid)={v1/2} v(xchain.xs2.mid)={(v1+v2)/2} v(xchain.xs3.mid)={(v2+v3)/2}
+ v(xchain.xs4.mid)={(b3+v4)/2} v(xchain.xs5.mid)={(v4+v5)/2} v(xchain.xs6.mid)={(v5+v6)/2}
+ v(vmon)=1.8 v(xmon.o1)=0.85

.control
save i(vammeter_t3) i(vammeter_clamp)
* 868 MHz, 50 steps a cycle, 350 cycles
tran 23.04p 403.2n 0 23.04p

* AVERAGES OVER THE LAST 40 CYCLES, EARLIER 40 FOR DRIFT
meas tran t3_late avg i(vammeter_t3) from=357.1n to=403.2n
meas tran t3_early avg i(vammeter_t3) from=311.1n to=357.1n
meas tran clamp_late avg i(vammeter_clamp) from=357.1n to=403.2n
let i_t3_ua = 1e6*t3_late
let i_clamp_ua = 1e6*clamp_late
let t3_moved_na = 1e9*(t3_late - t3_early)
echo "T3 switch current moved $&t3_moved_na nA over the last two windows"
echo "i_t3_ua = $&i_t3_ua"
echo "i_clamp_ua = $&i_clamp_ua"
rusage all
.endc
.end
