.subckt monitor RF VMON NB E4H E3H VSS

* FIRST STAGE
xd1 M1 M1 VSS M1 sg13_lv_pmos w=4u l=0.13u ng=2   ; 500 nA of bleed costs 0.6 V of VMON against 5 nA
xd2 O1 O1 M1 O1 sg13_lv_pmos w=4u l=0.13u ng=2
xcpump1 M1 RF cap_cmim w=10u l=10u                ; 150 fF, 0.13 V more VMON at 500 nA than 80 fF
xchold1 O1 VSS cap_cmim w=8.16u l=8.16u           ; 0.1 pF

* SECOND STAGE
xd3 M2 M2 O1 M2 sg13_lv_pmos w=4u l=0.13u ng=2
xd4 VMON VMON M2 VMON sg13_lv_pmos w=4u l=0.13u ng=2
xcpump2 M2 RF cap_cmim w=10u l=10u
xchold VMON VSS cap_cmim w=8.16u l=8.16u          ; 0.1 pF hold: with 1.9 MOhm in six stages at 500 nA VMON settles in about 0.5 us, and in about 20 us at 5 nA

* BLEED
* Every device is a copy of the bias master. The main chain holds the RF amplitude near VSTORE/2N
* plus a diode drop, so at equal bleed VMON reads higher with fewer stages. The bleed is switched
* with the setting so that each setting reads alike at its crossover: a stack of seven copies in
* six stages (a seventh of a copy), one copy more in four and two and a half more in three.
xbleed1 VMON NB S1 VSS sg13_hv_nmos w=2u l=4u
xbleed2 S1 NB S2 VSS sg13_hv_nmos w=2u l=4u
xbleed3 S2 NB S3 VSS sg13_hv_nmos w=2u l=4u
xbleed4 S3 NB S4 VSS sg13_hv_nmos w=2u l=4u
xbleed5 S4 NB S5 VSS sg13_hv_nmos w=2u l=4u
xbleed6 S5 NB S6 VSS sg13_hv_nmos w=2u l=4u
xbleed7 S6 NB VSS VSS sg13_hv_nmos w=2u l=4u
xbleedfour VMON NB F1 VSS sg13_hv_nmos w=2u l=4u
xswitchfour F1 E4H VSS VSS sg13_hv_nmos w=1u l=0.45u    ; a few mV at 500 nA
xbleedthreea VMON NB T1 VSS sg13_hv_nmos w=2u l=4u
xbleedthreeb VMON NB T1 VSS sg13_hv_nmos w=2u l=4u
xbleedthreec VMON NB T2 VSS sg13_hv_nmos w=2u l=4u
xbleedthreed T2 NB T1 VSS sg13_hv_nmos w=2u l=4u
xswitchthree T1 E3H VSS VSS sg13_hv_nmos w=3u l=0.45u   ; as xswitchfour, two and a half times the current

* WIRE LOADS
cplate_rf RF VSS 2f     ; both pump cap bottom plates: 200 um2 at 7 aF/um2 plus fringe
cwell_m1 M1 VSS 5f      ; xd1 n-well: 6.7 um2 at 70 aF/um2 plus 10.3 um at 0.47 fF/um
cwell_o1 O1 VSS 5f      ; xd2 n-well
cwell_m2 M2 VSS 5f      ; xd3 n-well
cwell_vmon VMON VSS 5f  ; xd4 n-well
cwire_m1 M1 VSS 2f
cwire_m2 M2 VSS 2f
cwire_rf RF VSS 5f      ; RF branch to the monitor

.ends monitor
