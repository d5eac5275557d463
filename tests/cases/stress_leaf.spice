.subckt stress_half A B
* two diodes in series through an inner node
xu K K B K sg13_lv_pmos w=1u l=0.13u
xv A A K A sg13_lv_pmos w=1u l=0.13u
.ends stress_half

.subckt stress_leaf IN OUT VSS
XD1 INNER INNER IN INNER sg13_lv_pmos w=1u
+ l=0.13u
xhalf OUT INNER stress_half $ second pair
xcap INNER VSS cap_cmim w=5u l=5u
.ends stress_leaf
