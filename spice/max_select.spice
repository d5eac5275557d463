.subckt max_select T6 VSTORE VMAX E6HB VSS

* CROSS-COUPLED PAIR
* The device on the higher of T6 and VSTORE conducts. Both share one n-well on VMAX.
xfromtap VMAX VSTORE T6 VMAX sg13_hv_pmos w=2u l=0.4u     ; carries only leakage once VMAX is up
xfromstore VMAX T6 VSTORE VMAX sg13_hv_pmos w=2u l=0.4u   ; same as xfromtap

* TIED-TAP HOLD
* With T6 switched to VSTORE neither pair device conducts, so this one holds VMAX.
xtied VMAX E6HB VSTORE VMAX sg13_hv_pmos w=2u l=0.4u      ; E6HB is low whenever T6 is tied

* HOLD CAPACITOR
xchold VMAX VSS cap_cmim w=25.82u l=25.82u   ; 1 pF

.ends max_select
