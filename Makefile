# KOTIS build: netlists from xschem, the ladder, the synthesised controller, tests and sign-off
PYTHON ?= python3
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/kotis_*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(XSCHEM_CELLS)))

.DELETE_ON_ERROR:
.PHONY: all netlists ladder ctrl test check monitor powerup clean
TEMP ?= 85

all: netlists ladder ctrl

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o build/netlist -N $*.spice $<
	@test -s $@

ladder: spice/kotis_ladder.spice

spice/kotis_ladder.spice: spice/gen_ladder.py
	$(PYTHON) spice/gen_ladder.py > $@

# the gate netlist is co-simulated in Icarus, and its SPICE form runs in transistors
ctrl: build/syn/kotis_ctrl.v build/syn/kotis_ctrl.spice

build/syn/kotis_ctrl.v: rtl/kotis_ctrl.sv syn/synth.ys
	@mkdir -p build/syn
	TMPDIR=/tmp yosys -q -l build/syn/yosys.log -s syn/synth.ys

build/syn/kotis_ctrl.spice: build/syn/kotis_ctrl.v syn/write_spice.py
	$(PYTHON) syn/write_spice.py build/syn/kotis_ctrl.v > $@

test: all
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/kotis.toml
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# one whole-circuit scan at tt and a chosen die temperature, controller co-simulated: flags, scan time
monitor: all
	signoff sim signoff/kotis.toml scan --corner tt --at temp=$(TEMP)

# vref up with vdd off, at every corner
powerup: all
	signoff sim signoff/kotis.toml powerup

clean:
	rm -rf build
