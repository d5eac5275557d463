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

* MCU bias current, fed from VSTORE by a pMOS mirror output in weak inversion. Its current
* falls smoothly to zero as IBIAS reaches VSTORE, so with the macro's input blocked IBIAS
* rests at VSTORE. vsat is two thermal voltages: the source gives 96 % of ibias with 0.1 V
* of headroom and all of it (to 1e-9) with 0.6 V. A bounded, smooth law: an exponential
* compliance diode here stopped the wake, trip and power runs with time steps too small
* (doc/design_notes.md).
.subckt bias_source VSTORE IBIAS params: ibias=5n vsat=0.052
bsource VSTORE IBIAS i={ibias}*tanh((v(VSTORE)-v(IBIAS))/{vsat})
* No pin capacitance here: the macro's IBIAS wire load is in spice/bias.spice. A board's pin
* capacitance is not modelled (doc/datasheet.md, Wake-up).
.ends bias_source
