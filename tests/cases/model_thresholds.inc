* Thresholds in the form that make thresholds writes, with round numbers.
.param vth_lo_5n={0.5+0.6*vstore}
.param vth_hi_5n={0.4+0.8*vstore}
.param vth_lo_500n={-0.25+0.625*vstore}
.param vth_hi_500n = { -0.375 + 0.75*vstore }
.param prf_low_dbm={-17.506+2.926*vstore}
