.subckt thr_mux LO HI OUT SEL SELB VMAX VSS

* TRANSMISSION GATES
* OUT drives only a follower gate, so small devices settle it within 0.3 us at every corner.
xlon OUT SELB LO VSS sg13_hv_nmos w=1u l=0.5u      $ small, carries the low end of the range
xlop OUT SEL LO VMAX sg13_hv_pmos w=1u l=0.5u      $ small, carries the high end of the range
xhin OUT SEL HI VSS sg13_hv_nmos w=1u l=0.5u       $ as xlon
xhip OUT SELB HI VMAX sg13_hv_pmos w=1u l=0.5u     $ as xlop

* WIRE LOADS
cwell_vmax VMAX VSS 8f    $ one well for both pMOS, about 20 um2 with 18 um of edge
cwire_out OUT VSS 3f

.ends thr_mux
