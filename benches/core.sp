Core: PCE of rect_core alone in three stages

.include ../spice/rect_core.spice
.include ../spice/level_shift.spice
.include board.inc

* SUPPLIES
vdd vdd 0 {vdd}
vstore vstore 0 {vstore}

* RF
xsource port 0 rf_source prf_dbm={prf_dbm}
xmatch port rf 0 lmatch

* THREE-STAGE CODE FROM VDD
* Split open and ground switch on, T3 and T6 taps on, T4 tap off and the release gate closed.
ven3 en3_src 0 {vdd}
ren3 en3_src en3 10k
veng eng_src 0 {vdd}
reng eng_src eng 10k
ven6 en6_src 0 {vdd}
ren6 en6_src en6 10k
ren4 0 en4 10k
xls3 en3 e3h e3hb vdd vmax 0 level_shift
xlsg eng egh eghb vdd vmax 0 level_shift
xls6 en6 e6h e6hb vdd vmax 0 level_shift
xls4 en4 e4h e4hb vdd vmax 0 level_shift

* CORE
* N1 goes to the monitor in the macro and is left open here.
xcore rf vstore vmax n1 e6hb e4h e4hb e3h e3hb egh 0 rect_core

* PRESETS
* Two chains of VSTORE/3 steps, from 0 V and from B3, each pump node halfway across its stage.
.ic v(n1)={vstore/3} v(xcore.xchain.n2)={2*vstore/3} v(xcore.t3)={vstore}
+ v(xcore.xchain.b3)=0 v(xcore.t4)={vstore/3} v(xcore.xchain.b5)={vstore/3}
+ v(xcore.xchain.n5)={2*vstore/3} v(xcore.t6)={vstore} v(vmax)={vstore} v(xcore.xclamp.mid)={vstore}
+ v(xcore.xchain.xs1.mid)={vstore/6} v(xcore.xchain.xs2.mid)={vstore/2} v(xcore.xchain.xs3.mid)={5*vstore/6}
+ v(xcore.xchain.xs4.mid)={vstore/6} v(xcore.xchain.xs5.mid)={vstore/2} v(xcore.xchain.xs6.mid)={5*vstore/6}

* Deck parameters reach the control section only as .csparam vectors.
.csparam available_w = {1e-3*pow(10, prf_dbm/10)}
.csparam vstore_v = {vstore}

.control
save i(vstore)
* 868 MHz, 50 steps a cycle, 350 cycles
tran 23.0415p 403.2258n 0 23.0415p

* AVERAGES OVER THE LAST 40 CYCLES, AND THE 40 BEFORE FOR DRIFT
meas tran i_late avg i(vstore) from=357.1429n to=403.2258n
meas tran i_early avg i(vstore) from=311.0599n to=357.1429n
let pce_pct = 100*vstore_v*i_late/available_w
let pce_drift_pct = 100*abs(i_late - i_early)/abs(i_late)
echo "pce_pct = $&pce_pct"
echo "pce_drift_pct = $&pce_drift_pct"
rusage all
.endc
.end
