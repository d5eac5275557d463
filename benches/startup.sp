VMAX start-up from zero supplies, T6 above, below and equal to VSTORE

.include ../spice/max_select.spice
.include ../spice/tap_switch.spice
.include ../spice/level_shift.spice

* SUPPLIES
* Every rail ramps from 0 V. T6 comes through 100 kOhm, about the chain's output resistance,
* and sits 0.5 V from VSTORE, below the 0.68 V that four stages leave at -14 dBm. Closer
* offsets settle too, but over milliseconds (0.3 V: 0.7 mV short after 1 ms).
vdd vdd 0 pwl(0 0 2u {vdd})
vstore vstore 0 pwl(0 0 10u {vstore})
va t6a_src 0 pwl(0 0 10u {vstore+0.5})
vb t6b_src 0 pwl(0 0 10u {vstore-0.5})
vc t6c_src 0 pwl(0 0 10u {vstore})
rta t6a_src t6a 100k
rtb t6b_src t6b 100k
rtc t6c_src t6c 100k

* TIE CONTROL
* E6 low for the above and below cases, high for the tied case, all from VDD with real edges.
vlow e6_low_src 0 0
vhigh e6_high_src 0 pwl(0 0 2u {vdd})
rlow e6_low_src e6_low 10k
rhigh e6_high_src e6_high 10k

* T6 ABOVE VSTORE
xlsa e6_low e6ha e6hba vdd vmaxa 0 level_shift
xmaxa t6a vstore vmaxa e6hba 0 max_select
xtapa t6a vstore e6hba vmaxa tap_switch
xloada1 e6_low ldh1a ldhb1a vdd vmaxa 0 level_shift
xloada2 e6_low ldh2a ldhb2a vdd vmaxa 0 level_shift
xloada3 e6_low ldh3a ldhb3a vdd vmaxa 0 level_shift
xloada4 e6_low ldh4a ldhb4a vdd vmaxa 0 level_shift

* T6 BELOW VSTORE
xlsb e6_low e6hb e6hbb vdd vmaxb 0 level_shift
xmaxb t6b vstore vmaxb e6hbb 0 max_select
xtapb t6b vstore e6hbb vmaxb tap_switch
xloadb1 e6_low ldh1b ldhb1b vdd vmaxb 0 level_shift
xloadb2 e6_low ldh2b ldhb2b vdd vmaxb 0 level_shift
xloadb3 e6_low ldh3b ldhb3b vdd vmaxb 0 level_shift
xloadb4 e6_low ldh4b ldhb4b vdd vmaxb 0 level_shift

* T6 TIED TO VSTORE
* The T6 tap switch, on from E6HB, is what ties T6 to VSTORE here.
xlsc e6_high e6hc e6hbc vdd vmaxc 0 level_shift
xmaxc t6c vstore vmaxc e6hbc 0 max_select
xtapc t6c vstore e6hbc vmaxc tap_switch
xloadc1 e6_low ldh1c ldhb1c vdd vmaxc 0 level_shift
xloadc2 e6_low ldh2c ldhb2c vdd vmaxc 0 level_shift
xloadc3 e6_low ldh3c ldhb3c vdd vmaxc 0 level_shift
xloadc4 e6_low ldh4c ldhb4c vdd vmaxc 0 level_shift

.control
save v(vstore) v(t6a) v(t6b) v(t6c) v(vmaxa) v(vmaxb) v(vmaxc)
tran 10n 300u

* SHORTFALL BELOW THE HIGHER OF T6 AND VSTORE
let shorta = (v(t6a)+v(vstore))/2 + abs(v(t6a)-v(vstore))/2 - v(vmaxa)
let shortb = (v(t6b)+v(vstore))/2 + abs(v(t6b)-v(vstore))/2 - v(vmaxb)
let shortc = (v(t6c)+v(vstore))/2 + abs(v(t6c)-v(vstore))/2 - v(vmaxc)
meas tran short_above avg shorta from=290u to=300u
meas tran short_below avg shortb from=290u to=300u
meas tran short_tied avg shortc from=290u to=300u

let worst = short_above
if short_below > worst
  let worst = short_below
end
if short_tied > worst
  let worst = short_tied
end
let worst_mv = 1000*worst
echo "vmax_short_mv = $&worst_mv"
rusage all
.endc
.end
