* The 500 nA HI line is quadratic in vstore, which the model bench cannot read.
.param vth_lo_5n={0.5+0.6*vstore}
.param vth_hi_5n={0.4+0.8*vstore}
.param vth_lo_500n={-0.25+0.625*vstore}
.param vth_hi_500n={(-0.375)+(0.75)*vstore+(0.01)*vstore*vstore}
