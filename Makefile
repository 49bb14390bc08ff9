# Ratiometric VFC
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF ?= signoff
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test venv pytest signoff lock layout rtl antenna pictures crossings jitter-check mismatch-corners model-sweep cosim-duty datasheet clean
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

# The benches' scripts run as python3, so every recipe finds the project's environment first.
# The machine's own python3 is kept for making that environment and for KLayout's module.
BASE_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# run the converter at the typical corner
sim: build/gds/vfc.gds venv
	$(SIGNOFF) sim signoff/vfc.toml function --corner tt
	$(SIGNOFF) sim signoff/vfc.toml fullscale --corner tt --samples 0

# the measurement scripts' Python packages
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

# layouts, the counter's builds, measurement tests, then the whole sign-off on every configuration
test: layout rtl pytest signoff

# draw each block in batch Magic, one folder a block for its saved cells
layout: $(LAYOUTS)

# the block scripts share their drawing helpers
$(LAYOUTS): $(wildcard layout/common/*.tcl)

# the macro reads the blocks' saved cells
build/gds/vfc.gds: $(filter-out build/gds/vfc.gds,$(LAYOUTS))

build/gds/%.gds: layout/%.tcl
	@echo "== magic layout/$*.tcl"
	@mkdir -p build/gds build/layout/$*
	@rm -f $@ build/layout/$*/*.mag
	cd build/layout/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -n 20 build/layout/$*/magic.log; exit 1; }

# Magic's antenna check on the built macro, which the sign-off does not run; outside CI
antenna: build/gds/vfc.gds
	cd build/layout/vfc && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/checks/antenna.tcl > antenna.log 2>&1
	@grep '^antenna: ' build/layout/vfc/antenna.log
	@grep -q '^antenna: error areas 0$$' build/layout/vfc/antenna.log || \
	  { echo "antenna: the check found violations or gave no count, see build/layout/vfc/antenna.log"; exit 1; }

# the counter: its co-simulation top for ngspice's d_cosim, and the stock flow, whose netlist the
# counter bench reads
rtl: build/cosim/counter_cosim.vvp
	NUM_CORES=$$(nproc) flow/counter_flow.sh

build/cosim/counter_cosim.vvp: benches/counter_cosim.v rtl/counter.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ benches/counter_cosim.v rtl/counter.sv

# the counter co-simulated in duty-cycled mode at VDD/30 at tt, outside CI
COSIM_DUTY := $(SIGNOFF) sim signoff/vfc.toml counter_cosim_duty --corner tt --out build/cosim-duty
cosim-duty: build/cosim/counter_cosim.vvp venv
	@mkdir -p build
	echo "command: $(COSIM_DUTY)" > build/cosim-duty.log
	$(COSIM_DUTY) 2>&1 | tee -a build/cosim-duty.log

# the counter's timing in both modes, RTL with the converter's model, for the datasheet
build/counter-timing/timing.log: benches/counter_timing_tb.sv rtl/counter.sv rtl/vfc_model.sv rtl/vfc_model_table.svh
	@mkdir -p build/counter-timing
	iverilog -g2012 -I rtl -o build/counter-timing/timing.vvp benches/counter_timing_tb.sv rtl/counter.sv rtl/vfc_model.sv
	vvp -n build/counter-timing/timing.vvp > $@

pytest: venv
	$(PYTHON) -m pytest -v tests

# every core: each ngspice run takes one thread
SIGNOFF_JOBS ?= $(shell nproc)
signoff: venv
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config -j $(SIGNOFF_JOBS)"; \
	  $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS); \
	done

# small PNGs of the built layouts for the documents, with KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(BASE_PYTHON))
pictures: layout
	$(KLAYOUT_PYTHON) -m vfc.layout_picture $(LAYOUTS) --out doc --name-blocks vfc

# each block's shortest bench at the locked corners and the crossings, outside CI
JOBS ?= 6
CROSSING_BENCHES := headroom comparator_headroom stability comparator current_source fullscale startup
crossings: venv
	@mkdir -p build
	corners=$$($(PYTHON) -m vfc.crossings --corners); \
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(JOBS) \
	  --corner $$corners --out build/crossings > build/crossings.log 2>&1; status=$$?; \
	cat build/crossings.log; \
	$(PYTHON) -m vfc.crossings build/crossings.log doc/crossings.rst && exit $$status

# seeded noise on both thresholds, against the jitter estimator, outside CI
jitter-check: venv
	@mkdir -p build
	$(SIGNOFF) sim sweeps/jitter_check.toml jitter_check --corner tt --at sigma=0,1m -j 2 \
	  --out build/jitter-check 2>&1 | tee build/jitter-check.log

# full scale under 30 mismatch samples at the slow and fast corners and the highest crossing, outside CI
mismatch-corners: venv
	@mkdir -p build
	$(SIGNOFF) sim sweeps/crossings.toml fullscale --corner slow,fast,ss_1v98_0c_plow --samples 30 -j $(JOBS) \
	  --out build/mismatch-corners 2>&1 | tee build/mismatch-corners.log

# the model's 101-point curve and its agreement at the locked corners and the crossings, outside CI
model-sweep: venv
	@mkdir -p build
	corners=$$($(PYTHON) -m vfc.crossings --corners); \
	$(SIGNOFF) sim sweeps/crossings.toml model -j $(JOBS) --corner $$corners --out build/model-sweep \
	  > build/model-sweep.log 2>&1; status=$$?; \
	cat build/model-sweep.log; \
	$(PYTHON) -m vfc.model_sweep build/model-sweep.log build/model-sweep doc/model_sweep.rst && exit $$status

# the datasheet's runs, then its plots and characteristics table in doc/, outside CI
# The runs take --samples 0 because fullscale's mismatch row would otherwise add 30 samples at each corner.
datasheet: build/cosim/counter_cosim.vvp build/counter-timing/timing.log cosim-duty venv
	@test -f build/signoff/vfc/spec/values.csv || \
	  { echo "datasheet: build/signoff/vfc/spec/values.csv is missing, run the full sign-off (make test) first"; exit 1; }
	@mkdir -p build
	@set -e; run() { \
	  name=$$1; shift; command="$(SIGNOFF) sim signoff/vfc.toml $$* --out build/datasheet-$$name"; \
	  echo "== $$command"; echo "command: $$command" > build/datasheet-$$name.log; \
	  $$command 2>&1 | tee -a build/datasheet-$$name.log; \
	}; \
	run corners linearity model startup fullscale supply --corner tt,slow,fast --samples 0 -j 3; \
	run jitter jitter --corner tt --samples 0; \
	run temperature fullscale --corner tt --at temp=0,27,70 --samples 0 -j 3; \
	run supply fullscale --corner tt --at vdd=1.62,1.8,1.98 --samples 0 -j 3; \
	run cosim counter_cosim --corner tt,slow,fast -j 3
	MPLCONFIGDIR=build/matplotlib $(PYTHON) -m vfc.datasheet --corners build/datasheet-corners \
	  --jitter build/datasheet-jitter --temperature build/datasheet-temperature --supply build/datasheet-supply \
	  --values build/signoff/vfc/spec/values.csv --out doc
	MPLCONFIGDIR=build/matplotlib $(PYTHON) -m vfc.code_sheet --corners build/datasheet-corners \
	  --cosim build/datasheet-cosim --duty build/cosim-duty --timing build/counter-timing/timing.log --out doc

# copy the locked limits again
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
