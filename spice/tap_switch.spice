.subckt tap_switch TAP VSTORE GATE VMAX

* On with GATE at 0 V, off with GATE at VMAX. The n-well on VMAX never sits below
* either terminal, so neither junction forward-biases whichever side is higher.
xswitch VSTORE GATE TAP VMAX sg13_hv_pmos w=20u l=0.4u ng=4  ; 445 Ohm at VSTORE 1.6 V

.ends tap_switch
