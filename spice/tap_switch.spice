.subckt tap_switch TAP VSTORE GATE VMAX

* On with GATE at 0 V, off with GATE at VMAX. The n-well on VMAX never sits below
* either terminal, so neither junction forward-biases whichever side is higher.
xswitch VSTORE GATE TAP VMAX sg13_hv_pmos w=20u l=0.4u ng=4  ; 445 Ohm at VSTORE 1.6 V

* WIRE LOADS
* The cell has no VSS pin, so its loads go to the global ground.
cwell_vmax VMAX 0 13f   ; n-well: 33 um2 at 70 aF/um2 plus 23 um at 0.47 fF/um
cwire_tap TAP 0 3f

.ends tap_switch
