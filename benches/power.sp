Active and power-down draw of the macro from both rails, no RF

.include ../spice/harvester.spice
.include board.inc
.include thresholds.inc

* The flops need short steps at their edges: with the default trtol a latch can settle on the
* wrong state in one step and nothing reports it. The runs also stopped with a timestep too small
* at clock edges until integration was held to first order.
.option trtol=1 maxord=1
* With ngspice's default current and voltage tolerances (1 pA, 1 uV) the run stopped with a time
* step too small at the reset edge at 5 us once the board's bias source became a bounded law; with
* 10 fA and 0.1 uV it went through, and costs about 530 s (single runs, 2026-12-24). Found by
* trying: 1 fA with chgtol 1e-16 also went through but cost 1400 s.
.option abstol=1e-14 vntol=1e-7

* OPERATING POINT
* With no RF the chain's nodes are held only by diode leakage, and gmin stepping failed at tt
* until Newton was started from equal steps on the chain.
.nodeset v(xdut.xana.n1)={vstore/6} v(xdut.xana.xcore.xchain_n2)={2*vstore/6} v(xdut.xana.xcore.t3)={3*vstore/6}
+ v(xdut.xana.xcore.xchain_b3)={3*vstore/6} v(xdut.xana.xcore.t4)={4*vstore/6} v(xdut.xana.xcore.xchain_b5)={4*vstore/6}
+ v(xdut.xana.xcore.xchain_n5)={5*vstore/6} v(xdut.xana.xcore.t6)={vstore} v(xdut.xana.vmax)={vstore}

.param tclk={1/32.768k} tpd=300u tstop=445u
* Monitor output resistance at the four-stage bleed, from results/monitor_m6dbm.txt
.param rmon=18meg

* RF PORT, IDLE
rsource PORT 0 50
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

* MONITOR VOLTAGE
* Up through both thresholds and back during the active phase, so the code walks 6, 4, 3, 4, 6.
* The bleed drops up to 2.6 copies of 5 nA across the source resistance, hence the wide swing.
vmon VMON_DRIVE 0 pwl(0 {vth_lo_5n-0.2} 30u {vth_lo_5n-0.2} 140u {vth_hi_5n+0.45} 170u {vth_hi_5n+0.45}
+ 260u {vth_lo_5n-0.2} {tstop} {vth_lo_5n-0.2})
rmon VMON_DRIVE VMON {rmon}

* CLOCK, RESET, POWER-DOWN
vclk CLK_DRIVE 0 pulse(0 {vdd} 15u 10n 10n {tclk/2-10n} {tclk})
rclk CLK_DRIVE CLK 1k
vrst RST_DRIVE 0 pwl(0 0 5u 0 5.01u {vdd})
rrst RST_DRIVE RST_N 1k
vpd PD_DRIVE 0 pwl(0 0 {tpd} 0 {tpd+10n} {vdd})
rpd PD_DRIVE PD 1k

* MACRO
xdut RF VSTORE VDD 0 IBIAS VTH_LO VTH_HI CLK PD RST_N VMON STAGES_1 STAGES_0 harvester

* Steps of at most 20 ns: with 100 ns the run stopped at the six-to-four switching edge (137 us).
.tran 20n {tstop} 0 20n

* DRAW FROM BOTH RAILS
* Eight clock periods of the active phase and four of power-down.
* ngspice's source current is positive into the + node, so a rail that supplies power has v*i < 0.
.meas tran active_nw avg par('-1e9*(v(vstore)*i(vstore)+v(vdd)*i(vdd))') from={15u+tclk} to={15u+9*tclk}
.meas tran pd_nw avg par('-1e9*(v(vstore)*i(vstore)+v(vdd)*i(vdd))') from={tpd+20u} to={tpd+20u+4*tclk}

* CODE MOVEMENT
* Time spent in four and in three stages during the active phase.
.meas tran four_us integ par('1e6*v(stages_0)/vdd') from=30u to={tpd}
.meas tran three_us integ par('1e6*v(stages_1)/vdd') from=30u to={tpd}

.control
run
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vstore) i(vdd) v(stages_1) v(stages_0) v(xdut.thsel) v(xdut.cs) v(vmon)
rusage all
* Batch ngspice runs the .tran a second time for the .meas lines unless the control section quits.
quit
.endc

.end
