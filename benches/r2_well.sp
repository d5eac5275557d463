Rectifier n-well on the gate and drain node against the n-well on the source

.include ../spice/dickson_stage.spice
.include board.inc

* STAGE WITH SOURCE-TIED WELLS
* Same devices and loads as dickson_stage, with each n-well moved to the diode's source.
.subckt stage_source_well IN OUT RF VSS
xd1 MID MID IN IN sg13_lv_pmos w=24u l=0.13u ng=12
xd2 OUT OUT MID MID sg13_lv_pmos w=24u l=0.13u ng=12
xcpump MID RF cap_cmim w=18.26u l=18.26u
xchold OUT VSS cap_cmim w=12.91u l=12.91u
cplate_rf RF VSS 4f
cwell_in IN VSS 11f
cwell_mid MID VSS 11f
cwire_mid MID VSS 2f
cwire_out OUT VSS 2f
.ends stage_source_well

* SUPPLIES
vdd vdd 0 {vdd}
vgd vstore_gd 0 {vstore}
vsrc vstore_src 0 {vstore}

* GATE AND DRAIN TIE (THE PRODUCT): TWO THREE-STAGE CHAINS IN PARALLEL
xsource_g port_g 0 rf_source prf_dbm={prf_dbm}
xmatch_g port_g rf_g 0 lmatch
xg1 0 g1 rf_g 0 dickson_stage
xg2 g1 g2 rf_g 0 dickson_stage
xg3 g2 vstore_gd rf_g 0 dickson_stage
xg4 0 g4 rf_g 0 dickson_stage
xg5 g4 g5 rf_g 0 dickson_stage
xg6 g5 vstore_gd rf_g 0 dickson_stage
cwire_rf_g rf_g 0 10f

* SOURCE TIE
xsource_s port_s 0 rf_source prf_dbm={prf_dbm}
xmatch_s port_s rf_s 0 lmatch
xs1 0 s1 rf_s 0 stage_source_well
xs2 s1 s2 rf_s 0 stage_source_well
xs3 s2 vstore_src rf_s 0 stage_source_well
xs4 0 s4 rf_s 0 stage_source_well
xs5 s4 s5 rf_s 0 stage_source_well
xs6 s5 vstore_src rf_s 0 stage_source_well
cwire_rf_s rf_s 0 10f

.csparam pavail = {1e-3*pow(10, prf_dbm/10)}
.csparam vheld = {vstore}
.ic v(g1)={vstore/3} v(g2)={2*vstore/3} v(g4)={vstore/3} v(g5)={2*vstore/3}
+ v(s1)={vstore/3} v(s2)={2*vstore/3} v(s4)={vstore/3} v(s5)={2*vstore/3}
+ v(xg1.mid)={vstore/6} v(xg2.mid)={vstore/2} v(xg3.mid)={5*vstore/6}
+ v(xg4.mid)={vstore/6} v(xg5.mid)={vstore/2} v(xg6.mid)={5*vstore/6}
+ v(xs1.mid)={vstore/6} v(xs2.mid)={vstore/2} v(xs3.mid)={5*vstore/6}
+ v(xs4.mid)={vstore/6} v(xs5.mid)={vstore/2} v(xs6.mid)={5*vstore/6}

.control
save i(vgd) i(vsrc)
* 868 MHz, 50 steps a cycle, 350 cycles
tran 23.04p 403.2n 0 23.04p

* PCE OVER THE LAST 40 CYCLES, EARLIER 40 FOR DRIFT
meas tran igd avg i(vgd) from=357.1n to=403.2n
meas tran isrc avg i(vsrc) from=357.1n to=403.2n
meas tran igd_early avg i(vgd) from=311.1n to=357.1n
meas tran isrc_early avg i(vsrc) from=311.1n to=357.1n
let pce_gate_drain_pct = 100*vheld*igd/pavail
let pce_source_pct = 100*vheld*isrc/pavail
let loss_pts = pce_gate_drain_pct - pce_source_pct
let gd_moved = 100*(igd - igd_early)/igd
let src_moved = 100*(isrc - isrc_early)/isrc
echo "Output currents moved $&gd_moved % (gate and drain) and $&src_moved % (source) over the last two windows"
echo "pce_gate_drain_pct = $&pce_gate_drain_pct"
echo "pce_source_pct = $&pce_source_pct"
echo "loss_pts = $&loss_pts"
rusage all
.endc
.end
