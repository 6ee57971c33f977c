BUILD := build
COSIM := $(BUILD)/cosim
RTL := rtl/dac_ctrl.sv rtl/dac_ctrl_cosim.sv
CONFIG := signoff/firth_ladder.toml
ARRAY_CONFIG := signoff/dac_array.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
# The plots in doc/ are left out of the check for local changes, because each run of make plots rewrites them
REVISION := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc' || echo ' with local changes')

.PHONY: setup cosim gds picture function model sweep logic flow plots tables test pytest signoff stimulus clean

# SET-UP
setup: cosim
	$(PYTHON) -m pip install -q -r requirements.txt

# CO-SIMULATION LIBRARY
cosim: $(COSIM)/dac_ctrl_cosim.so

# vlnggen takes its output name from a .v source only, so with .sv sources it
# writes .so and _obj_dir. It also exits 0 when Verilator fails.
# The port order check guards the bit order that benches/dac_ctrl_drive.inc
# assumes, because d_cosim numbers the bits in the order Verilator declares.
$(COSIM)/dac_ctrl_cosim.so: $(RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module dac_ctrl_cosim $(abspath $(RTL)) > vlnggen.log 2>&1
	test "$$(sed -n 's/^VL_DATA([0-9]*,//p' $(COSIM)/_obj_dir/inputs.h)" = "din,14,0)"
	test "$$(sed -n 's/^VL_DATA([0-9]*,//p' $(COSIM)/_obj_dir/outputs.h | tr '\n' ' ')" \
	  = "dout_high,22,0) dout_low,20,0) "
	mv $(COSIM)/.so $@

# ARRAY LAYOUT
gds: $(BUILD)/gds/dac_array.gds

$(BUILD)/gds/dac_array.gds: layout/dac_array.py
	$(PYTHON_EXE) layout/dac_array.py $@

picture: gds
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/gds/dac_array.gds doc/dac_array_layout.png

# MAIN JOB: WHOLE CIRCUIT AT TYPICAL
# The plot is drawn even when a row is missed, and make then fails with signoff's status.
FUNCTION_PLOT := $(BUILD)/function
function: setup gds
	signoff sim $(CONFIG) function --corner tt; status=$$?; \
	$(PYTHON) -m scripts.plots --run "make function at $(REVISION)" --out $(FUNCTION_PLOT) function_walk || exit 1; \
	echo "plot of the run: $(FUNCTION_PLOT)/function_walk.png"; exit $$status

# MODEL BENCH AT TYPICAL
model: setup gds
	signoff sim $(CONFIG) model --corner tt

# LONG SWEEP
# Outside CI: about ten minutes a run. The report is written whether or not a stretch row was met.
SWEEP := $(BUILD)/sweep
sweep: setup gds
	-signoff sim benches/sweep.toml sweep model --corner tt,slow_cold --samples 2 -j 4 --out $(SWEEP)
	$(PYTHON) -m scripts.sweep_report $(SWEEP) doc/long_sweep.md "make sweep at $(REVISION)"

# OP-AMP OFFSET
# Outside CI: 30 fixed seeds of the op-amp in the buffer's feedback at tt, judged by their sigma.
.PHONY: offset
offset:
	signoff sim benches/offset.toml offset --corner tt --samples 30 -j 2

# LOGIC BENCH AND RESET TEST
logic:
	$(PYTHON) -m scripts.logic $(BUILD)/logic

# STOCK OPENROAD FLOW OF THE LOGIC
flow:
	signoff sim $(CONFIG) flow

# DATASHEET PLOTS
# One bench at a time and at most two runs at once. The plots read the run folders that these calls leave.
plots: setup gds
	signoff sim $(CONFIG) function --corner tt -j 1
	signoff sim $(CONFIG) settle --corner tt,slow_cold,fast_hot -j 2
	signoff sim $(CONFIG) stability --corner tt -j 1
	signoff sim $(CONFIG) noise --corner tt -j 1
	signoff sim $(CONFIG) model --corner tt --samples 2 -j 2
	$(PYTHON) -m scripts.plots --run "signoff sim at $(REVISION)"

# GENERATED TABLES
# The README's and the datasheet's tables from a CI run: make tables CI_BUILD=../fresh/build RUN="the CI run of commit X"
tables:
	test -n "$(CI_BUILD)" && test -n "$(RUN)"
	$(PYTHON) -m scripts.doc_tables $(CI_BUILD) "$(RUN)"

# TESTS AND SIGN-OFF
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The array's configuration runs beside the models configuration on two of the cores, so that the two never ask
# for more cores than the machine has. Its output is printed when both have ended, and either verdict can fail
# the target.
JOBS := $(shell nproc)
MODEL_JOBS := $(shell n=$(JOBS); echo $$(( n > 3 ? n - 2 : 1 )))
signoff: gds
	signoff run $(ARRAY_CONFIG) -j 2 > $(BUILD)/signoff_array.log 2>&1 & array=$$!; \
	signoff run $(CONFIG) -j $(MODEL_JOBS); models=$$?; \
	wait $$array; array_status=$$?; \
	cat $(BUILD)/signoff_array.log; \
	test $$models -eq 0 && test $$array_status -eq 0
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# GENERATED STIMULUS
stimulus:
	$(PYTHON) -m scripts.stimulus

clean:
	rm -rf $(BUILD)
