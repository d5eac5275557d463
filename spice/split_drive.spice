.subckt split_drive ESHB EGH SPLITH VMAX VSS

* The split may close only once the ground switch is off, whatever the order in which ESHB and
* EGH move. Reset and PD clear the FSM's flops at once, so in S3 both lines change together.

* GROUND SWITCH SENSE
* EGL rises only once EGH is below an hv nMOS threshold, where the ground switch stops conducting.
xsensep EGL EGH VMAX VMAX sg13_hv_pmos w=0.3u l=2u      $ weak, EGL rises tens of ns after EGH falls
xsensen EGL EGH VSS VSS sg13_hv_nmos w=1u l=0.45u      $ holds EGL low while the ground switch can conduct

* SPLIT GATE
* SPLITH is low, and the split conducts, only with ESHB and EGL both high.
xopena SPLITH ESHB VMAX VMAX sg13_hv_pmos w=1u l=0.4u   $ opens the split within a few ns
xopenb SPLITH EGL VMAX VMAX sg13_hv_pmos w=1u l=0.4u    $ as xopena
xclosea SPLITH ESHB CL VSS sg13_hv_nmos w=1u l=0.45u   $ with xcloseb charges the split's 50 fF gate in a few ns
xcloseb CL EGL VSS VSS sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
cwire_egl EGL VSS 2f
cwire_splith SPLITH VSS 5f   $ line to the split switch in the core
cwell_vmax VMAX VSS 5f       $ one n-well for the three pMOS

.ends split_drive
