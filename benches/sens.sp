Sensitivity: net power into VSTORE in six stages

.include ../spice/harvester_analog.spice
.include board.inc
.include thresholds.inc

* RF PORT
xsource PORT 0 rf_source prf_dbm={prf_dbm}
xmatch PORT RF 0 lmatch

* SUPPLIES AND BIAS
* The bias source draws from the same VSTORE source, so its power is netted out with the macro's.
vstore VSTORE 0 {vstore}
vdd VDD 0 {vdd}
xbias VSTORE IBIAS bias_source ibias=5n

* THRESHOLDS AND CONTROLS
vlo LO_DRIVE 0 {vth_lo_5n}
rlo LO_DRIVE VTH_LO 10k
vhi HI_DRIVE 0 {vth_hi_5n}
rhi HI_DRIVE VTH_HI 10k
ven6 EN6_DRIVE 0 {vdd}
ren6 EN6_DRIVE EN6 1k
ven4 EN4_DRIVE 0 0
ren4 EN4_DRIVE EN4 1k
ven3 EN3_DRIVE 0 0
ren3 EN3_DRIVE EN3 1k
ves ES_DRIVE 0 0
res ES_DRIVE ES 1k
veg EG_DRIVE 0 0
reg EG_DRIVE EG 1k
vthsel THSEL_DRIVE 0 0
rthsel THSEL_DRIVE THSEL 1k
vpd PD_DRIVE 0 0
rpd PD_DRIVE PD 1k

* MACRO
xdut RF VSTORE VDD 0 IBIAS VTH_LO VTH_HI PD EN6 EN4 EN3 ES EG THSEL VMON CS harvester_analog

* PRESETS
* rect_core is simulated from its flat extraction, whose inner nets are named xchain_N; signoff
* does not rename a preset that reaches the core through harvester_analog, and ngspice stops on
* a preset of a net that does not exist (a --schematic run would need xchain.N).
* Equal steps along the six-stage chain, and the hold node near its -14 dBm level.
.ic v(xdut.n1)={vstore/6}
.ic v(xdut.xcore.xchain_n2)={2*vstore/6}
.ic v(xdut.xcore.t3)={3*vstore/6}
.ic v(xdut.xcore.xchain_b3)={3*vstore/6}
.ic v(xdut.xcore.t4)={4*vstore/6}
.ic v(xdut.xcore.xchain_b5)={4*vstore/6}
.ic v(xdut.xcore.xchain_n5)={5*vstore/6}
.ic v(xdut.xcore.t6)={vstore}
.ic v(xdut.vmax)={vstore}
.ic v(vmon)=1.4

* The kit's MOS models get no gmin, so at slow_cold the chain of off diodes failed its operating
* point without a 100 GOhm shunt at every node.
.option rshunt=1e11

.tran 20p 1.2u 0 20p

.control
set wr_singlescale
set wr_vecnames
save v(vstore) i(vstore) v(vdd) i(vdd)
run
wrdata sens.txt v(vstore) i(vstore) v(vdd) i(vdd)
rusage all
.endc

.end
