.include harvester_analog.spice
.include ../build/stage_fsm.spice

.subckt harvester RF VSTORE VDD VSS IBIAS VTH_LO VTH_HI CLK PD RST_N VMON STAGES_1 STAGES_0
xana RF VSTORE VDD VSS IBIAS VTH_LO VTH_HI PD EN6 EN4 EN3 ES EG THSEL VMON CS harvester_analog
xfsm CLK RST_N PD CS EN6 EN4 EN3 ES EG THSEL STAGES_1 STAGES_0 VDD VSS stage_fsm
.ends harvester
