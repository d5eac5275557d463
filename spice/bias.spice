.subckt bias IBIAS NB PDH PDHB VSTORE VSS

* MIRROR MASTER
* Every copy on NB is this device or a series-parallel set of it. At equal W/L the hv nMOS current
* in weak inversion still moves by about 30 % with L.
xmaster NB NB VSS VSS sg13_hv_nmos w=2u l=4u    $ the NB unit, long enough for copy output resistance

* POWER-DOWN
* The input switch is an nMOS, so IBIAS can rise to VSTORE + 0.3 V in power-down with no junction forward-biased.
xinput IBIAS PDHB NB VSS sg13_hv_nmos w=1u l=1u  $ W/L 1: too narrow at VSTORE 1.6 V at ss or with VMAX below VSTORE (signoff/pending: g1_bias_input_headroom)
xclear NB PDH VSS VSS sg13_hv_nmos w=1u l=1u     $ empties the NB line within nanoseconds

* WIRE LOADS
cwire_nb NB VSS 10f                              $ NB runs to the comparator and the monitor
cwire_ibias IBIAS VSS 2f

.ends bias
