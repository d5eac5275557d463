Device stress: peak |Vds| and |Vgs| of every lv and hv MOS in harvester_analog

.include ../spice/harvester_analog.spice
.include fsm_cosim.inc
.include board.inc
.include thresholds.inc

* CASES
* case 6, 4 or 3 holds that setting at 5 nA from its presets. case 64346 runs the FSM through
* 6, 4, 3, 4 and 6 stages at 500 nA and 2 MHz, steered by the thresholds.
.param sequence={case == 64346 ? 1 : 0}
.param tstop={sequence ? 5.5u : 0.6u}
.param tstep={sequence ? 50p : 20p}  $ the sequence takes the system bench's step, at which a sine's peak can read 0.9 % low
.param tsteer=2.5u                    $ after the S3 decision at 2.25 us, before the S3 sample at 3.5 us
.param steer_low={0.5*vstore}
.param steer_high={vstore}
.csparam stress_case={case}
.csparam stress_vdd={vdd}
.csparam early_from={sequence ? 0.7u : tstop-0.4u}
.csparam early_to={sequence ? 1.2u : tstop-0.2u}
.csparam late_from={sequence ? 1.2u : tstop-0.2u}
.csparam late_to={tstop}

* RF PORT
xsource PORT 0 rf_source prf_dbm={prf_dbm}
xmatch PORT RF 0 lmatch

* SUPPLIES AND BIAS
vstore VSTORE 0 {vstore}
vdd VDD 0 {vdd}
xbias VSTORE IBIAS bias_source ibias={sequence ? 500n : 5n}

* THRESHOLDS
vlo LO_DRIVE 0 pwl(0 {sequence ? steer_low : vth_lo_5n} {tsteer} {sequence ? steer_low : vth_lo_5n}
+ {tsteer+20n} {sequence ? steer_high : vth_lo_5n})
rlo LO_DRIVE VTH_LO 10k
vhi HI_DRIVE 0 pwl(0 {sequence ? steer_low : vth_hi_5n} {tsteer} {sequence ? steer_low : vth_hi_5n}
+ {tsteer+20n} {sequence ? steer_high : vth_hi_5n})
rhi HI_DRIVE VTH_HI 10k

* CONTROLS
.if (case == 64346)
vclk CLK_DRIVE 0 pulse(0 {vdd} 0.25u 5n 5n 245n 500n)
rclk CLK_DRIVE CLK 1k
vrst RST_DRIVE 0 pwl(0 {vdd} 10n {vdd} 15n 0 100n 0 105n {vdd})
rrst RST_DRIVE RST_N 1k
vpd PD_DRIVE 0 0
rpd PD_DRIVE PD 1k
xfsm CLK RST_N PD CS EN6 EN4 EN3 ES EG THSEL STAGES_1 STAGES_0 VDD 0 stage_fsm_cosim
.else
ven6 EN6_DRIVE 0 {case == 6 ? vdd : 0}
ren6 EN6_DRIVE EN6 1k
ven4 EN4_DRIVE 0 {case == 4 ? vdd : 0}
ren4 EN4_DRIVE EN4 1k
ven3 EN3_DRIVE 0 {case == 3 ? vdd : 0}
ren3 EN3_DRIVE EN3 1k
ves ES_DRIVE 0 {case == 3 ? vdd : 0}
res ES_DRIVE ES 1k
veg EG_DRIVE 0 {case == 3 ? vdd : 0}
reg EG_DRIVE EG 1k
vthsel THSEL_DRIVE 0 {case == 3 ? vdd : 0}
rthsel THSEL_DRIVE THSEL 1k
vpd PD_DRIVE 0 0
rpd PD_DRIVE PD 1k
.endif

* MACRO
xdut RF VSTORE VDD 0 IBIAS VTH_LO VTH_HI PD EN6 EN4 EN3 ES EG THSEL VMON CS harvester_analog

* PRESETS
* The chain's presets come with the measures. At 5 nA VMON still rose by about 25 mV/us after 4 us
* at 0 dBm (tt, VSTORE 2.4 V, from 0.45 VSTORE), so the held settings start VMON and O1 at the
* levels of those runs at 4 us, and each pumped node midway between its diodes' ends. At 500 nA
* VMON settles within a microsecond.
.param vmon_start={case == 6 ? 1.104*vstore : case == 4 ? 1.213*vstore : case == 3 ? 1.19*vstore : 0.45*vstore}
.param o1_start={case == 6 ? 0.635*vstore : case == 4 ? 0.608*vstore : case == 3 ? 0.598*vstore : 0.25*vstore}
.param mg_start={case == 4 || case == 3 ? 0 : vstore/6}   $ the monitor returns to N1 in six stages
.ic v(vmon)={vmon_start} v(xdut.xmon.o1)={o1_start}
.ic v(xdut.xmon.m1)={(mg_start+o1_start)/2} v(xdut.xmon.m2)={(o1_start+vmon_start)/2}

* The kit's MOS models get no gmin, so at slow_cold the chain of off diodes failed its operating
* point without a 100 GOhm shunt at every node.
.option rshunt=1e11

* In the four-stage case (tt, schematic core) no peak moved by more than 2.3 mV against reltol=1e-4,
* and the run took 125 s of CPU against 151 s. The sequence needs the saving to stay within budget.
.option reltol=1e-3

.tran {tstep} {tstop} 0 {tstep}

.control
* With d_cosim's A devices ngspice lowers trtol from 7 to 1 for the whole circuit, so it is set
* back to 7 as in the system bench.
set xtrtol=7
save v(vmon)
if stress_case eq 64346
  save v(stages_1) v(stages_0)
end
run
echo "stress case $&stress_case"

* STAGE CODE IN EACH PHASE OF THE SEQUENCE
* Decisions fall on the rising edges at 1.25, 2.25, 3.75 and 5.25 us. Four stages return at 4.25 us,
* a clock after S4L is entered, because the FSM holds the split and the ground switch both open
* for a clock on the way out of three stages.
if stress_case eq 64346
  echo "stress vdd $&stress_vdd"
  meas tran phase1_stages_1 find v(stages_1) at=1u
  meas tran phase1_stages_0 find v(stages_0) at=1u
  meas tran phase2_stages_1 find v(stages_1) at=1.75u
  meas tran phase2_stages_0 find v(stages_0) at=1.75u
  meas tran phase3_stages_1 find v(stages_1) at=3u
  meas tran phase3_stages_0 find v(stages_0) at=3u
  meas tran phase4_stages_1 find v(stages_1) at=4.5u
  meas tran phase4_stages_0 find v(stages_0) at=4.5u
  meas tran phase5_stages_1 find v(stages_1) at=5.45u
  meas tran phase5_stages_0 find v(stages_0) at=5.45u
end

meas tran vmon_late avg v(vmon) from=$&late_from to=$&late_to
rusage all
.endc

* MEASURES
.include ../build/stress.inc

.end
