.subckt dickson_stage IN OUT RF VSS

* DIODES
* Each n-well sits on the diode's gate and drain node, the node nearer VSTORE. The only
* junction then conducts the same way as the channel, and the forward body bias while
* conducting lowers |Vth|.
xd1 MID MID IN MID sg13_lv_pmos w=24u l=0.13u ng=12  ; input stays under the 0.37 pF that tunes the 90 nH coil
xd2 OUT OUT MID OUT sg13_lv_pmos w=24u l=0.13u ng=12 ; same as xd1

* CAPACITORS
* The pumped capacitor has its bottom plate (MINUS, Metal5) on RF, where the plate
* parasitic only adds to the input capacitance that the L-match absorbs.
xcpump MID RF cap_cmim w=18.26u l=18.26u  ; 0.5 pF, twice the size gained under 0.1 point
xchold OUT VSS cap_cmim w=12.91u l=12.91u ; 0.25 pF, twice the size gained under 0.1 point

.ends dickson_stage
