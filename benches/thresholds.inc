* Provisional thresholds, to be replaced by the output of make thresholds
.param vth_lo_5n=1.2 vth_hi_5n=1.6 vth_lo_500n=0.8 vth_hi_500n=1.2 prf_mid_500n_dbm=-10
