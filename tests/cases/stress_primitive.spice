.subckt stress_top A B VDD VSS
xswitch A G B VSS sg13_hv_nmos w=1u l=0.45u
m1 A G B VSS nmos_model w=1u l=1u
.ends stress_top
