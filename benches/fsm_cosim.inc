* Stage FSM for the long whole-circuit runs. The synthesised state logic runs in Icarus through
* d_cosim. Kit buffers in transistors sit on every pin that meets an analog block (CS from the
* comparator, the enables and THSEL into the shifters), so no bridge drives or loads one. Clock,
* reset and power-down come from the bench, and STAGES goes only to the bench.

.subckt stage_fsm_cosim CLK RST_N PD CS EN6 EN4 EN3 ES EG THSEL STAGES_1 STAGES_0 VDD VSS

* INPUT CELL
xincs CS_CELL CS VDD VSS sg13g2_buf_1

* STATE LOGIC
* The input bridge has no unknown band: a clock through x would give Icarus two rising edges.
ainputs [CLK RST_N PD CS_CELL] [clk_d rst_d pd_d cs_d] fsm_inputs
alogic [clk_d rst_d pd_d cs_d] [en6_d en4_d en3_d es_d eg_d thsel_d stages1_d stages0_d] fsm_logic
aoutputs [en6_d en4_d en3_d es_d eg_d thsel_d stages1_d stages0_d] [EN6_CELL EN4_CELL EN3_CELL ES_CELL EG_CELL THSEL_CELL STAGES_1 STAGES_0] fsm_outputs

* OUTPUT CELLS
xouten6 EN6 EN6_CELL VDD VSS sg13g2_buf_1
xouten4 EN4 EN4_CELL VDD VSS sg13g2_buf_1
xouten3 EN3 EN3_CELL VDD VSS sg13g2_buf_1
xoutes ES ES_CELL VDD VSS sg13g2_buf_1
xouteg EG EG_CELL VDD VSS sg13g2_buf_1
xoutthsel THSEL THSEL_CELL VDD VSS sg13g2_buf_1

.model fsm_inputs adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model fsm_outputs dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/stage_fsm_cosim"]

.ends stage_fsm_cosim
