.include stress_leaf.spice

.subckt stress_top A B VDD VSS
xleaf A MID VSS stress_leaf
xswitch MID G B VSS sg13_hv_nmos w=1u l=0.45u  ; hv
xpass B G MID VDD sg13_hv_pmos w=1u l=0.45u
xcell Y A VDD VSS sg13g2_inv_1
cload MID VSS 1f
rbleed B VSS 1meg
.ends stress_top
