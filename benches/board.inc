* BOARD PARTS
* Ideal elements: these model the board around the macro, not the IP.

* 868 MHz source behind 50 Ohm, available power prf_dbm
.subckt rf_source PORT VSS params: prf_dbm=-10
vsine EMF VSS sin(0 {sqrt(8*50*1e-3*pow(10, prf_dbm/10))} 868e6)
rsource EMF PORT 50
.ends rf_source

* L-match from 50 Ohm up to the rectifier input. The inductor loss is its series
* resistance at Q = 30, 868 MHz.
.subckt lmatch PORT RF VSS
* 67 nH and 0.24 pF put the six-to-four crossover near -13 dBm at VSTORE 1.6 V, a dB above the
* -14 dBm of the whole-circuit run; the peak PCE in three stages at -10 dBm is about 2 points higher
* at 72 nH and 0.23 pF, where that crossover fell to -14.2 dBm.
lseries PORT COIL 67n
rcoil COIL RF {2*3.14159265*868e6*67n/30}
cshunt RF VSS 0.24p
.ends lmatch

* MCU bias current, fed from VSTORE. With the macro's input blocked the current
* returns to VSTORE through the diode, so IBIAS rises about 0.3 V above VSTORE.
.subckt bias_source VSTORE IBIAS params: ibias=5n
isource VSTORE IBIAS {ibias}
dreturn IBIAS VSTORE dcompliance
* No series resistance: its internal node, with 5 fF, would have a 5 ps time constant.
.model dcompliance d(is=1p n=1 cjo=5f)
.ends bias_source
