Comparator trip error on both thresholds

.include ../spice/level_shift.spice
.include ../spice/bias.spice
.include ../spice/thr_mux.spice
.include ../spice/comparator.spice
.include board.inc
.include thresholds.inc

.param vth_lo={vth_lo_5n} vth_hi={vth_hi_5n}
.param rmon=18meg cmon=0.1p   $ monitor output resistance at the four-stage bleed (results/monitor_m6dbm.txt) and hold capacitance

* TIMING
* VMON rises through each threshold at 10 mV/ms, where the comparator's 5 us delay adds 0.05 mV.
* The low ramp runs on to 250 mV above LO, past HI at every VSTORE (spacing up to 248 mV at 5 nA),
* and the high ramp starts below LO, so that a comparison with the wrong threshold still trips
* within the run and reads as an error.
.param span=60m slope=10 reach=250m
.param ramp_lo={(span+reach)/slope} ramp_hi={(vth_hi-vth_lo+2*span)/slope}
.param t1=200u t2={t1+ramp_lo+100u} t3={t2+300u} tstop={t3+ramp_hi+50u}

* SUPPLIES
* VMAX is VSTORE, as in the six-stage setting.
vdd VDD 0 {vdd}
vstore VSTORE 0 {vstore}

* BIAS
xsource VSTORE IBIAS bias_source ibias=5n
xbias IBIAS NB PDH PDHB VSTORE 0 bias

* CONTROL
vpd PD_DRIVE 0 0
rpd PD_DRIVE PD 10k
xlspd PD PDH PDHB VDD VSTORE 0 level_shift
vthsel THSEL_DRIVE 0 pwl(0 0 {t2} 0 {t2+10n} {vdd})
rthsel THSEL_DRIVE THSEL 10k
xlssel THSEL SEL SELB VDD VSTORE 0 level_shift

* THRESHOLDS
vlo VTH_LO_DRIVE 0 {vth_lo}
rlo VTH_LO_DRIVE VTH_LO 10k
vhi VTH_HI_DRIVE 0 {vth_hi}
rhi VTH_HI_DRIVE VTH_HI 10k
xmux VTH_LO VTH_HI VTHS SEL SELB VSTORE 0 thr_mux

* MONITOR VOLTAGE
* Low threshold first. Then SEL switches and VMON steps back below the low threshold and rises through the high one.
vmon VMON_DRIVE 0 pwl(0 {vth_lo-span} {t1} {vth_lo-span} {t1+ramp_lo} {vth_lo+reach} {t2} {vth_lo+reach}
+ {t2+10u} {vth_lo-span} {t3} {vth_lo-span} {t3+ramp_hi} {vth_hi+span})
rmon VMON_DRIVE VMON {rmon}
cmon VMON 0 {cmon}

* COMPARATOR AND ITS LOAD
xcmp VMON VTHS CS NB PDH PDHB VSTORE VDD 0 comparator
xload CSB CS VDD 0 sg13g2_inv_1

* The comparator's nodes hold about a femtocoulomb and its branches carry about a nanoampere, below
* ngspice's default tolerances of 10 fC and 1 pA, which left them unchecked: at a flip the step ran
* on and then failed (time step too small) in 1 to 7 of 30 samples.
.option chgtol=1e-16 abstol=1e-15
.tran 10u {tstop} 0 10u

.control
save v(vmon) v(cs) v(vth_lo) v(vth_hi) v(thsel) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata trip_waves.txt v(vmon) v(cs) v(vth_lo) v(vth_hi) v(thsel) v(vdd)
rusage all
.endc

.end
