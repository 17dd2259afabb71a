# pyrstag build and verification

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# the kit's xschemrc and .spiceinit read PDK; another kit's name breaks them quietly
PDK := ihp-sg13g2
export PDK
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
# one thread for numpy, as for ngspice
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
CORNER ?= tt
BENCH ?= sparam
RUN ?= build/signoff/pyrstag
CONFIG := signoff/pyrstag.toml
BENCHES := sparam stability loop idle startup drive sweep trim model

CELLS := $(basename $(notdir $(wildcard xschem/pa_*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: signoff-all all setup netlist layout layout-picture stage-y mcr mcr-check bench results trim overdrive boost-loop datasheet signoff tests model-test model-params check clean

all: netlist

# install the tools and Python packages that the flow uses
setup:
	bash scripts/setup.sh

netlist: $(NETLISTS)

# the power stage drawn by its Magic script, again whenever the script changes
layout: build/layout/pa_stage3.gds

build/layout/pa_stage3.gds: layout/pa_stage3.tcl
	@mkdir -p build/layout
	rm -f build/layout/pa_stage3.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    layout/pa_stage3.tcl > build/layout/magic.log 2>&1 </dev/null
	@test -s build/layout/pa_stage3.gds || { echo "magic wrote no build/layout/pa_stage3.gds; see build/layout/magic.log"; exit 1; }

# the picture of the drawn stage in the design notes
layout-picture: layout
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/pa_stage3.gds doc/pa_stage3_layout.png

# xschem comments out the top cell's .subckt and .ends lines; restore them
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o build/netlist --netlist_filename $*.raw.spice $< > build/netlist/$*.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' \
	    build/netlist/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* lacks a symbol"; rm -f $@; exit 1; }

# the drawn power stage as the sign-off extracts it
build/extracted/pa_stage3.spice: build/layout/pa_stage3.gds build/netlist/pa_stage3.spice
	signoff extract signoff/pyrstag_stage3.toml pa_stage3

# stage Y parameters at tt, with the extracted power stage, then the MCR values from them
stage-y: build/netlist/pa_stage1.spice build/netlist/pa_stage2.spice build/netlist/pa_boost.spice build/extracted/pa_stage3.spice
	bash scripts/stage_y.sh

mcr: stage-y
	$(PYTHON) -m mcr.size --stage-y build/mcr/stage_y.csv --out design/mcr_values.spice

# size again into build/ and compare with the committed values
mcr-check: stage-y
	$(PYTHON) -m mcr.size --stage-y build/mcr/stage_y.csv --out build/mcr/mcr_values.spice
	$(PYTHON) scripts/compare_params.py design/mcr_values.spice build/mcr/mcr_values.spice

bench: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# every bench at tt, with its results table
results: netlist layout
	@mkdir -p build/results
	@for bench in $(BENCHES); do \
	    echo "running $$bench at $(CORNER)"; \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 > build/results/$$bench.log 2>&1; \
	    cat build/results/$$bench.log; \
	done
	@for bench in $(BENCHES); do \
	    echo "## $$bench at $(CORNER), schematic"; echo; \
	    cat build/signoff/pyrstag.sim.$$bench/spec/table.md; echo; \
	done > build/results/table.md
	cat build/results/table.md

# the trim bench at the five corners, which no row runs
TRIM_RUN := build/signoff/pyrstag.sim.trim
trim: netlist layout
	signoff sim $(CONFIG) trim --samples 0

# the drive bench 3 and 6 dB beyond the 6 dBm drive at eight corners, a step to 6 dB
# beyond at tt and fast_cold, and the boost loop's gain from a 10% step of MPS at the
# 6 dBm drive and 6 dB beyond (at the limit) at the five corners; no row judges them.
# LIMIT_MA is the stage-3 current that the step's time above the limit is counted from.
OVERDRIVE_JOBS ?= 6
LIMIT_MA ?= 70
LOOP_CORNERS = tt slow_cold slow_hot fast_cold fast_xcap
overdrive: netlist layout
	$(PYTHON) scripts/overdrive.py --jobs $(OVERDRIVE_JOBS) --limit-ma $(LIMIT_MA) \
	    --loop-corners $(LOOP_CORNERS) --out build/overdrive

# the boost loop's gain alone, as in the overdrive target
boost-loop: netlist layout
	$(PYTHON) scripts/overdrive.py --jobs $(OVERDRIVE_JOBS) --corners --step-corners \
	    --loop-corners $(LOOP_CORNERS) --out build/boost_loop

# datasheet figures and tables from a sign-off run folder and the trim runs
datasheet: layout
	$(PYTHON) scripts/datasheet.py --run $(RUN) --trim-run $(TRIM_RUN) --doc doc --gds build/layout/pa_stage3.gds \
	    --layout-python $${PYTHON_EXE:-python3}

signoff: netlist layout
	signoff run $(CONFIG)

tests:
	$(PYTHON) -m pytest -q -rxX tests

# the real-number model against its self-checking testbench
model-test:
	@mkdir -p build/model
	iverilog -g2012 -Wall -I model -o build/model/tb_pyrstag.vvp model/pyrstag.sv model/tb_pyrstag.sv
	vvp -n build/model/tb_pyrstag.vvp

# the typical corner's model parameters, as the model bench fitted them in the last run
MODEL_RUN ?= build/signoff/pyrstag/spec/model/tt
model-params:
	@test -s $(MODEL_RUN)/pyrstag_params.svh || { echo "no $(MODEL_RUN)/pyrstag_params.svh; run the model bench first"; exit 1; }
	cp $(MODEL_RUN)/pyrstag_params.svh model/pyrstag_tt.svh

# the tests and the whole sign-off on every configuration; the netlists and the drawn
# stage first, then the three test targets and the sign-off side by side (the tests take
# one thread each and are done within the sign-off's first bench wave). Both must pass.
check:
	$(MAKE) -j4 netlist layout
	$(MAKE) -j4 --output-sync=target tests model-test mcr-check signoff-all

signoff-all:
	bash scripts/signoff_all.sh

clean:
	rm -rf build/netlist build/layout build/extracted build/signoff build/mcr build/results
