Comparator wake-up from power-down

.include ../spice/level_shift.spice
.include ../spice/bias.spice
.include ../spice/thr_mux.spice
.include ../spice/comparator.spice
.include board.inc
.include thresholds.inc

* Settled monitor at -6 dBm in six stages (5 nA bias): 2.2151 V behind 18 MOhm, from the recorded
* run in results/monitor_m6dbm.txt. After PD falls the FSM is in S6, so the low threshold is selected.
.param vmon_settled=2.2151 rmon=18meg cmon=0.1p vth_lo={vth_lo_5n} vth_hi={vth_hi_5n}
.param tfall=20u tstop=200u

* SUPPLIES
* VMAX is VSTORE, as in the six-stage setting.
vdd VDD 0 {vdd}
vstore VSTORE 0 {vstore}

* BIAS
xsource VSTORE IBIAS bias_source ibias=5n
xbias IBIAS NB PDH PDHB VSTORE 0 bias

* CONTROL
* PD starts high, so the run begins from the power-down state. THSEL stays low (S6 after reset).
vpd PD_DRIVE 0 pwl(0 {vdd} {tfall} {vdd} {tfall+10n} 0)
rpd PD_DRIVE PD 10k
xlspd PD PDH PDHB VDD VSTORE 0 level_shift
vthsel THSEL_DRIVE 0 0
rthsel THSEL_DRIVE THSEL 10k
xlssel THSEL SEL SELB VDD VSTORE 0 level_shift

* THRESHOLDS
vlo VTH_LO_DRIVE 0 {vth_lo}
rlo VTH_LO_DRIVE VTH_LO 10k
vhi VTH_HI_DRIVE 0 {vth_hi}
rhi VTH_HI_DRIVE VTH_HI 10k
xmux VTH_LO VTH_HI VTHS SEL SELB VSTORE 0 thr_mux

* MONITOR VOLTAGE
vmon VMON_DRIVE 0 {vmon_settled}
rmon VMON_DRIVE VMON {rmon}
cmon VMON 0 {cmon}

* COMPARATOR AND ITS LOAD
xcmp VMON VTHS CS NB PDH PDHB VSTORE VDD 0 comparator
xload CSB CS VDD 0 sg13g2_inv_1

.tran 50n {tstop} 0 200n

.control
save v(pd) v(cs) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(pd) v(cs)
let half = v(vdd)[0] / 2
meas tran pd_fall when v(pd)=half fall=1
meas tran cs_settle when v(cs)=half cross=last
let cs_end = v(cs)[length(v(cs)) - 1]
if cs_end < half
  echo "wake: CS ends low, so the comparator never reported VMON above the threshold"
else
  let t_us = (cs_settle - pd_fall) * 1e6
  echo "t_us = $&t_us"
end
rusage all
.endc

.end
