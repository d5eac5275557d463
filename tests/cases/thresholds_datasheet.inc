* Test input for tools/plot_datasheet.py, in the form that tools/thresholds.py writes.
.param vth_lo_5n={0.4362+0.6443*vstore}
.param vth_hi_5n={0.3499+0.7823*vstore}
.param vth_lo_500n={-0.2509+0.6364*vstore}
.param vth_hi_500n={-0.3702+0.7702*vstore}
.param prf_low_dbm={-17.506+2.926*vstore}
