.include stress_nowhere.spice

.subckt stress_top A B VDD VSS
xswitch A G B VSS sg13_hv_nmos w=1u l=0.45u
.ends stress_top
