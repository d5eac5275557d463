* two-finger diode in both orientations, one single device, and a capacitor
.subckt cell A B G VSS
X0 A G B A sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 B G A A sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 A G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.45u pre_layout=0
X3 A B cap_cmim l=10u w=10u
Cw0 A VSS 1.5e-15
.ends cell
