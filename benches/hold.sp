Hold: constant power 0.5 dB either side of each crossover, 12 clocks

.include whole_circuit.inc

* CASES
* 1 and 2 sit below and above the low crossover, 3 and 4 below and above the high one.
.param prf_hold={hold_case == 1 ? prf_low_dbm-0.5 : hold_case == 2 ? prf_low_dbm+0.5 : hold_case == 3 ? prf_high_dbm-0.5 : prf_high_dbm+0.5}
.param emf_hold={sqrt(8*50*1e-3*pow(10, prf_hold/10))}

* RF SOURCE
bemf EMF 0 v={emf_hold}*sin(2*3.14159265*868e6*time)

* Same step limit as the system bench.
.tran 50p 6.3u 0 50p

.control
* With d_cosim's A devices ngspice lowers trtol from 7 to 1 for the whole circuit, which doubles
* the run for no gain here: the digital side has no truncation error, and the PCE benches use 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(stages_1) v(stages_0) v(vdd) v(clk) v(rst_n) v(vmon) v(cs)
run
wrdata hold.txt v(stages_1) v(stages_0) v(vdd) v(clk) v(rst_n) v(vmon) v(cs)
rusage all
.endc

.end
