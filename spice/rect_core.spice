.include dickson6.spice
.include tap_switch.spice
.include clamp.spice
.include max_select.spice

.subckt rect_core RF VSTORE VMAX N1 E6HB E4H E4HB E3H E3HB EGH VSS

* CHAIN
xchain RF N1 T3 T4 T6 E3H EGH E4H E4HB VSS dickson6

* TAPS
xtap3 T3 VSTORE E3HB VMAX tap_switch
xtap4 T4 VSTORE E4HB VMAX tap_switch
xtap6 T6 VSTORE E6HB VMAX tap_switch

* GUARDS
xclamp T6 VSTORE VSS clamp
xmax T6 VSTORE VMAX E6HB VSS max_select

.ends rect_core
