Wake-up blanking: PD falls 1 dB below the low crossover at 5 nA, and the code must stay at six stages

.include ../spice/harvester_analog.spice
.include fsm_cosim.inc
.include board.inc
.include thresholds.inc

.param tclk={1/32.768k} tpd=10u tstop={tpd + 2.1*tclk}
.param emf={sqrt(8*50*1e-3*pow(10, (prf_low_dbm - 1)/10))}

* RF PORT
bemf EMF 0 v={emf}*sin(2*3.14159265*868e6*time)
rsource EMF PORT 50
xmatch PORT RF 0 lmatch

* SUPPLIES AND BIAS
vstore VSTORE 0 {vstore}
vdd VDD 0 {vdd}
xbias VSTORE IBIAS bias_source ibias=5n

* THRESHOLDS
vlo LO_DRIVE 0 {vth_lo_5n}
rlo LO_DRIVE VTH_LO 10k
vhi HI_DRIVE 0 {vth_hi_5n}
rhi HI_DRIVE VTH_HI 10k

* CLOCK, RESET, POWER-DOWN
* PD falls 1 us before a rising clock edge, so the first sample that the FSM may use comes
* as early as the blanking allows.
vclk CLK_DRIVE 0 pulse(0 {vdd} {tpd+1u} 10n 10n {tclk/2-10n} {tclk})
rclk CLK_DRIVE CLK 1k
vrst RST_DRIVE 0 {vdd}
rrst RST_DRIVE RST_N 1k
vpd PD_DRIVE 0 pwl(0 {vdd} {tpd} {vdd} {tpd+10n} 0)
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
* Six-stage chain at equal steps and VMON at its bled level; PD then lifts VMON for 10 us.
.ic v(xana.n1)={vstore/6} v(xana.xcore.xchain_n2)={2*vstore/6} v(xana.xcore.t3)={3*vstore/6}
+ v(xana.xcore.xchain_b3)={3*vstore/6} v(xana.xcore.t4)={4*vstore/6} v(xana.xcore.xchain_b5)={4*vstore/6}
+ v(xana.xcore.xchain_n5)={5*vstore/6} v(xana.xcore.t6)={vstore} v(xana.vmax)={vstore} v(vmon)={vth_lo_5n-0.05}

.tran 50p {tstop} 0 50p

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(stages_1) v(stages_0) v(vdd) v(vmon) v(cs) v(clk) v(pd) v(vth_lo)
run
wrdata wake_blank.txt v(stages_1) v(stages_0) v(vdd) v(vmon) v(cs) v(clk) v(pd) v(vth_lo)
rusage all
.endc

.end
