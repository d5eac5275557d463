PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
BUILD := build

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

.DELETE_ON_ERROR:
.PHONY: all rtl cosim stress model model-sweeps sim test thresholds monitor5n crossings mismatch clean

all: rtl cosim stress model layout extracted

# STAGE FSM
rtl: $(BUILD)/stage_fsm.spice

# Output ports that alias another net (STAGES and EN3/EN4) get a buffer each,
# because a SPICE subcircuit cannot join two of its ports without a device.
FSM_SYNTH := read_liberty -lib $(LIBERTY); \
	read_slang rtl/stage_fsm.sv; \
	hierarchy -check -top stage_fsm; \
	synth -top stage_fsm -flatten; \
	dfflibmap -liberty $(LIBERTY); \
	abc -liberty $(LIBERTY); \
	opt_clean; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean -purge; \
	insbuf -buf sg13g2_buf_1 A X; \
	check -assert; \
	tee -q -o $(BUILD)/stage_fsm_stat.txt stat -liberty $(LIBERTY); \
	write_verilog -noattr $(BUILD)/stage_fsm.v; \
	select -module stage_fsm; \
	write_json -selected $(BUILD)/stage_fsm.json

$(BUILD)/stage_fsm.v $(BUILD)/stage_fsm.json &: rtl/stage_fsm.sv | $(BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/stage_fsm_yosys.log -p "$(FSM_SYNTH)"

$(BUILD)/stage_fsm.spice: $(BUILD)/stage_fsm.json tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py $< --top stage_fsm --cells $(CELL_SPICE) -o $@

# STATE LOGIC FOR D_COSIM
# The whole-circuit bench runs the synthesised gates in Icarus. Yosys writes them flat with
# the cells' Liberty functions, because Icarus cannot compile the kit's Verilog models.
cosim: $(BUILD)/stage_fsm_cosim

$(BUILD)/stage_fsm_flat.v: $(BUILD)/stage_fsm.v
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/stage_fsm_flat.log -p "read_liberty -ignore_miss_func $(LIBERTY); \
		read_verilog $<; hierarchy -top stage_fsm; flatten; opt_clean; write_verilog -noattr $@"

$(BUILD)/stage_fsm_cosim: benches/stage_fsm_cosim.v $(BUILD)/stage_fsm_flat.v
	iverilog -o $@ $^

# STRESS BENCH MEASURES
# The device list follows the circuits, so the include is remade whenever one of them changes.
stress: $(BUILD)/stress.inc

$(BUILD)/stress.inc: tools/stress.py tools/analog.py benches/stress.sp signoff/harvester.toml $(wildcard spice/*.spice) | $(BUILD)
	$(PYTHON) -m tools.stress measures -o $@

# BEHAVIOURAL MODEL
model: $(BUILD)/model/harvester.osdi

$(BUILD)/model/harvester.osdi: model/harvester.va
	mkdir -p $(@D)
	openvaf $< -o $@

$(BUILD):
	mkdir -p $@

# RECTIFIER CORE LAYOUT
# The kit's PCells need KLayout's Python module, which $PYTHON_EXE has.
.PHONY: layout extracted
PYTHON_EXE ?= python3

layout: $(BUILD)/layout/rect_core.gds

$(BUILD)/layout/rect_core.gds: layout/rect_core.py
	$(PYTHON_EXE) layout/rect_core.py $@

# EXTRACTED CORE
# Magic writes every finger as a device of its own, which made a step of the core five times
# dearer. The fingers are joined into multi-finger devices, as the kit models its PCells.
extracted: $(BUILD)/extracted/rect_core_merged.spice

# core_netlist is emptied so that signoff extract writes Magic's netlist rather than asking for the
# joined one, which is made from it in the next step.
$(BUILD)/extracted/rect_core.spice: $(BUILD)/layout/rect_core.gds spice/rect_core.spice
	signoff extract signoff/core.toml rect_core -D core_netlist=

$(BUILD)/extracted/rect_core_merged.spice: $(BUILD)/extracted/rect_core.spice tools/merge_fingers.py
	$(PYTHON) -m tools.merge_fingers $< -o $@

# SIMULATION AND SIGN-OFF
sim: all
	signoff sim signoff/harvester.toml system --corner tt --at vstore=2.0

# Both configurations always run, so a failure in one still leaves the other's report. The core's
# short run goes beside the macro's, on the cores that the macro's longest runs leave idle, and its
# output is printed after the macro's.
test: all
	$(PYTHON) -m pytest -q
	status=0; signoff run signoff/core.toml > $(BUILD)/core_signoff.log 2>&1 & core=$$!; \
	signoff run signoff/harvester.toml || status=1; \
	wait $$core || status=1; cat $(BUILD)/core_signoff.log; exit $$status

# A fresh folder each time: the sweep keeps each point's result there, to resume after an interruption.
thresholds: $(BUILD)/extracted/rect_core_merged.spice
	rm -rf $(BUILD)/thresholds
	$(PYTHON) -m tools.thresholds --core $<

# RECORDED RUNS, OUTSIDE CI
# VMON at 5 nA and 0, 27 and 70 C against the 5 nA pair of make thresholds.
monitor5n: $(BUILD)/extracted/rect_core_merged.spice
	rm -rf $(BUILD)/monitor_5n
	$(PYTHON) -m tools.monitor_5n --core $<

# Model sweeps and charge record from the model fitted at typical.
model-sweeps: model
	$(PYTHON) -m tools.model_sweeps

# Each block's shortest bench at the crossings of the specification's ranges.
crossings: all $(BUILD)/extracted/rect_core_merged.spice
	rm -rf $(BUILD)/crossings
	$(PYTHON) -m tools.crossings

# Trip rows at slow_cold and fast_hot and VMON at each crossover, 30 fixed-seed samples each.
mismatch: all
	rm -rf $(BUILD)/mismatch
	$(PYTHON) -m tools.mismatch

clean:
	rm -rf $(BUILD)/stage_fsm* $(BUILD)/signoff $(BUILD)/layout $(BUILD)/extracted $(BUILD)/stress.inc $(BUILD)/flow

# STOCK ORFS RUN OF STAGE FSM
.PHONY: flow

flow:
	bash flow/run.sh
