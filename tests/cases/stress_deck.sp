Stress test deck

xdut NODE_A NODE_B VDD 0 stress_top
vdd VDD 0 1.2
.end
