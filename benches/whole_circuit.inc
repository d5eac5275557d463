* Whole-circuit surroundings shared by the system and hold benches: supplies, 500 nA bias, the
* 500 nA threshold pair, a 2 MHz clock, reset, and the macro with its FSM in d_cosim. The bench
* supplies the EMF node of the 50 Ohm RF source.

.include ../spice/harvester_analog.spice
.include fsm_cosim.inc
.include board.inc
.include thresholds.inc

* RF PORT
rsource EMF PORT 50
xmatch PORT RF 0 lmatch

* SUPPLIES AND BIAS
vstore VSTORE 0 {vstore}
vdd VDD 0 {vdd}
xbias VSTORE IBIAS bias_source ibias=500n

* THRESHOLDS
vlo LO_DRIVE 0 {vth_lo_500n}
rlo LO_DRIVE VTH_LO 10k
vhi HI_DRIVE 0 {vth_hi_500n}
rhi HI_DRIVE VTH_HI 10k

* CLOCK, RESET, POWER-DOWN
vclk CLK_DRIVE 0 pulse(0 {vdd} 0.25u 5n 5n 245n 500n)
rclk CLK_DRIVE CLK 1k
vrst RST_DRIVE 0 pwl(0 {vdd} 10n {vdd} 15n 0 100n 0 105n {vdd})
rrst RST_DRIVE RST_N 1k
vpd PD_DRIVE 0 0
rpd PD_DRIVE PD 1k

* MACRO
xana RF VSTORE VDD 0 IBIAS VTH_LO VTH_HI PD EN6 EN4 EN3 ES EG THSEL VMON CS harvester_analog
xfsm CLK RST_N PD CS EN6 EN4 EN3 ES EG THSEL STAGES_1 STAGES_0 VDD 0 stage_fsm_cosim

* The kit's MOS models get no gmin, so at slow_cold the chain of off diodes failed its operating
* point without a 100 GOhm shunt at every node.
.option rshunt=1e11

* PRESETS
* rect_core is simulated from its flat extraction, whose inner nets are named xchain_N; signoff
* does not rename a preset that reaches the core through harvester_analog, and ngspice stops on
* a preset of a net that does not exist (a --schematic run would need xchain.N).
* Six-stage chain at equal steps, VMAX at VSTORE, hold node near its level at the first power.
.ic v(xana.n1)={vstore/6}
.ic v(xana.xcore.xchain_n2)={2*vstore/6}
.ic v(xana.xcore.t3)={3*vstore/6}
.ic v(xana.xcore.xchain_b3)={3*vstore/6}
.ic v(xana.xcore.t4)={4*vstore/6}
.ic v(xana.xcore.xchain_b5)={4*vstore/6}
.ic v(xana.xcore.xchain_n5)={5*vstore/6}
.ic v(xana.xcore.t6)={vstore}
.ic v(xana.vmax)={vstore}
.ic v(vmon)={vth_lo_500n-0.1}
