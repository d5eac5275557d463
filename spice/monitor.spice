.subckt monitor RF VMON NB N1 E4H E4HB E3H E3HB VSS

* GROUND
* The main chain holds the RF amplitude near VSTORE/2N plus a diode drop, so at equal power
* VMON reads higher with fewer stages by about VSTORE/6 for each step of the setting. In six
* stages the lowest diode returns to the chain's first node N1, about VSTORE/6, which cancels
* most of the six-to-four part of that step at every VSTORE. The four-to-three part stays,
* and HI is placed to take it as hysteresis.
xsixa MG E4HB SG VSS sg13_hv_nmos w=2u l=0.45u    ; in series with xsixb, a few mV at the six-stage bleed
xsixb SG E3HB N1 VSS sg13_hv_nmos w=2u l=0.45u
xfour MG E4H VSS VSS sg13_hv_nmos w=2u l=0.45u
xthree MG E3H VSS VSS sg13_hv_nmos w=2u l=0.45u

* FIRST STAGE
* A diode 0.35 um long leaks 0.8 nA at ff and 70 C, under a tenth of the 10 nA bleed; at the
* first cut's 0.13 um it leaked 6.9 nA. Longer diodes track the main chain's less well: at
* VSTORE 1.6 V and 500 nA, LO read 6 mV higher at slow_cold than at tt with 0.13 um, 146 mV with 0.35 um.
xd1 M1 M1 MG M1 sg13_lv_pmos w=4u l=0.35u ng=2
xd2 O1 O1 M1 O1 sg13_lv_pmos w=4u l=0.35u ng=2
xcpump1 M1 RF cap_cmim w=10u l=10u                ; 150 fF, 0.13 V more VMON at 500 nA than 80 fF
xchold1 O1 VSS cap_cmim w=8.16u l=8.16u           ; 0.1 pF

* SECOND STAGE
xd3 M2 M2 O1 M2 sg13_lv_pmos w=4u l=0.35u ng=2
xd4 VMON VMON M2 VMON sg13_lv_pmos w=4u l=0.35u ng=2
xcpump2 M2 RF cap_cmim w=10u l=10u
xchold VMON VSS cap_cmim w=8.16u l=8.16u          ; 0.1 pF hold

* BLEED
* Copies of the bias master: two in every setting, and half a copy more in three stages, which
* keeps the four-to-three jump a positive hysteresis at VSTORE 1.6 V (one more copy left it at
* +4 mV, at tt and 500 nA).
xbleeda VMON NB VSS VSS sg13_hv_nmos w=2u l=4u
xbleedb VMON NB VSS VSS sg13_hv_nmos w=2u l=4u
xbleedthreea VMON NB T0 VSS sg13_hv_nmos w=2u l=4u
xbleedthreeb T0 NB T1 VSS sg13_hv_nmos w=2u l=4u
xswitchthree T1 E3H VSS VSS sg13_hv_nmos w=1u l=0.45u   ; a few mV at 500 nA

* WIRE LOADS
cplate_rf RF VSS 2f     ; both pump cap bottom plates: 200 um2 at 7 aF/um2 plus fringe
cwell_m1 M1 VSS 5f      ; xd1 n-well: 8 um2 at 70 aF/um2 plus 11 um at 0.47 fF/um
cwell_o1 O1 VSS 5f      ; xd2 n-well
cwell_m2 M2 VSS 5f      ; xd3 n-well
cwell_vmon VMON VSS 5f  ; xd4 n-well
cwire_m1 M1 VSS 2f
cwire_m2 M2 VSS 2f
cwire_mg MG VSS 3f      ; ground line to N1 and to the three switches
cwire_rf RF VSS 5f      ; RF branch to the monitor

.ends monitor
