.subckt stress_top A B VDD VSS
xswitch A G B VSS sg13_hv_nmos w=1u l=0.45u
xmystery A B VSS no_such_cell
.ends stress_top
