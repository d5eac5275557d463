.include dickson_stage.spice

.subckt dickson6 RF N1 T3 T4 T6 E3H EGH E4H E4HB VSS

* LOWER HALF
xs1 VSS N1 RF VSS dickson_stage
xs2 N1 N2 RF VSS dickson_stage
xs3 N2 T3 RF VSS dickson_stage

* SPLIT AND GROUND SWITCHES
* Separate gates, so the ground switch closes a clock after the split opens and opens a clock
* before it closes. With one gate line both conducted on its slow edge and joined VSTORE to VSS.
* The split pMOS has its n-well on T3, which is never below B3, so it has no body effect when
* on and blocks with T3 at VSTORE in three stages.
xsplit B3 E3H T3 T3 sg13_hv_pmos w=24u l=0.4u ng=4  ; 830 Ohm at T3 = 1.03 V, 9 mV at the six-stage -10 dBm current
xground B3 EGH VSS VSS sg13_hv_nmos w=4u l=0.45u    ; 520 Ohm, 10 mV at the three-stage -6 dBm current

* UPPER HALF
xs4 B3 T4 RF VSS dickson_stage

* RELEASE SWITCH
* Open in four stages, so the idle pair floats and the clamp carries only leakage. It is a
* transmission gate because T4 sits at VSTORE/3 in three stages and 2 VSTORE/3 in six,
* too low for the pMOS alone at VSTORE 1.6 V.
xreleasen B5 E4HB T4 VSS sg13_hv_nmos w=8u l=0.45u ng=2  ; 0.5 kOhm at T4 = 0.53 V
xreleasep B5 E4H T4 T4 sg13_hv_pmos w=24u l=0.4u ng=4    ; as the split pMOS, for T4 above 1 V

* UPPER PAIR
xs5 B5 N5 RF VSS dickson_stage
xs6 N5 T6 RF VSS dickson_stage

.ends dickson6
