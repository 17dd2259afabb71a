# pyrstag build and verification

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CORNER ?= tt
BENCH ?= sparam
CONFIG := signoff/pyrstag.toml

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist mcr bench signoff tests results clean

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends lines; restore them
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o build/netlist --netlist_filename $*.raw.spice $< > build/netlist/$*.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' \
	    build/netlist/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

bench: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist
	signoff run $(CONFIG)

tests:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
