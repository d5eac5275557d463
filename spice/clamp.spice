.subckt clamp T6 VSTORE VSS

* Two diodes in series from T6 down to VSTORE. Each n-well is on the diode's gate and
* drain node, as in the rectifier, which gives 17 times the current of a source-tied
* well at 1.3 V and 100 times at 0.9 V. The 0 dBm, VSTORE 2.4 V case needs that.
* Note that at this size the idle pair of four stages draws 19 uA through the clamp
* at -10 dBm, most of what those stages take from RF.
xupper MID MID T6 MID sg13_hv_pmos w=600u l=0.4u ng=60          ; T6 3.26 V at 0 dBm, four stages, VSTORE 2.4 V
xlower VSTORE VSTORE MID VSTORE sg13_hv_pmos w=600u l=0.4u ng=60 ; same as xupper

.ends clamp
