Whole-circuit run: -14 dBm, mid level, -6 dBm and -14 dBm for 3 us each

.include whole_circuit.inc

.param tlevel=3u tedge=20n
.param emf_low={sqrt(8*50*1e-3*pow(10, -14/10))}
.param emf_mid={sqrt(8*50*1e-3*pow(10, prf_mid_500n_dbm/10))}
.param emf_high={sqrt(8*50*1e-3*pow(10, -6/10))}

* RF SOURCE
vamplitude AMPLITUDE 0 pwl(0 {emf_low} {tlevel} {emf_low} {tlevel+tedge} {emf_mid} {2*tlevel} {emf_mid}
+ {2*tlevel+tedge} {emf_high} {3*tlevel} {emf_high} {3*tlevel+tedge} {emf_low})
bemf EMF 0 v=v(AMPLITUDE)*sin(2*3.14159265*868e6*time)

* The step limit is 50 ps, against 20 ps in the PCE benches. At -10 dBm in six stages it read VMON
* 8 mV low and the charging current 3 % low, which the decisions here tolerate, and it saves a fifth of the run.
.tran 50p 12u 0 50p

.control
* With d_cosim's A devices ngspice lowers trtol from 7 to 1 for the whole circuit, which doubles
* the run for no gain here: the digital side has no truncation error, and the PCE benches use 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(stages_1) v(stages_0) v(vdd) v(vmon) v(cs) v(thsel)
run
wrdata system.txt v(stages_1) v(stages_0) v(vdd) v(vmon) v(cs) v(thsel)
rusage all
.endc

.end
