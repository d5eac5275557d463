VMON of the macro in four stages at 500 nA, for the mismatch record of the thresholds

.include ../spice/harvester_analog.spice
.include board.inc
.include thresholds.inc

* POWER AT A CROSSOVER
* offset_db moves the power off the crossover, for VMON's slope in mV per dB.
* signoff sets offset_db only where a run names it, and asks that the deck use it as {offset_db}.
.param offset_db=0
.param prf_offset={offset_db}
.param prf_at={(crossover == 1 ? prf_low_dbm : prf_high_dbm) + prf_offset}

* RF PORT
xsource PORT 0 rf_source prf_dbm={prf_at}
xmatch PORT RF 0 lmatch

* SUPPLIES AND BIAS
vstore VSTORE 0 {vstore}
vdd VDD 0 {vdd}
xbias VSTORE IBIAS bias_source ibias=500n

* FOUR-STAGE CODE
vlo LO_DRIVE 0 {vth_lo_500n}
rlo LO_DRIVE VTH_LO 10k
vhi HI_DRIVE 0 {vth_hi_500n}
rhi HI_DRIVE VTH_HI 10k
ven6 EN6_DRIVE 0 0
ren6 EN6_DRIVE EN6 1k
ven4 EN4_DRIVE 0 {vdd}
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
* Four active stages step VSTORE/4; the idle pair sits at VSTORE with no step across it.
.ic v(xdut.n1)={vstore/4} v(xdut.xcore.xchain_n2)={vstore/2} v(xdut.xcore.t3)={3*vstore/4}
+ v(xdut.xcore.xchain_b3)={3*vstore/4} v(xdut.xcore.t4)={vstore} v(xdut.xcore.xchain_b5)={vstore}
+ v(xdut.xcore.xchain_n5)={vstore} v(xdut.xcore.t6)={vstore} v(xdut.vmax)={vstore} v(vmon)={0.55*vstore}

* The kit's MOS models get no gmin, so at slow_cold the chain of off diodes failed its operating
* point without a 100 GOhm shunt at every node.
.option rshunt=1e11

* Same step as the whole-circuit bench, which takes its decisions against these levels. With the
* 0.1 pF hold VMON settles within about 0.5 us at 500 nA; the drift says where it has not.
.tran 50p 1.2u 0 50p

* The measures run in the control section, where their results are vectors for the drift (netlist
* .meas results are not, and every run of 2026-12-24 stopped there).
.control
run
meas tran vmon_v avg v(vmon) from=1.0u to=1.2u
meas tran vmon_early avg v(vmon) from=0.6u to=0.8u
let drift_mv = 1000*(vmon_v - vmon_early)
echo "vmon_drift_mv = $&drift_mv"
rusage all
quit
.endc

.end
