PYTHON ?= python3
# a Python with the klayout module, for the kit's PCells
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/kotis_*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(XSCHEM_CELLS)))

.DELETE_ON_ERROR:
.PHONY: all netlists ladder flow layout picture test check monitor powerup crossings plots noise vref model-records \
	clean
TEMP ?= 85

all: netlists ladder flow layout

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o build/netlist -N $*.spice $<
	@test -s $@

ladder: spice/kotis_ladder.spice

spice/kotis_ladder.spice: spice/gen_ladder.py
	$(PYTHON) spice/gen_ladder.py > $@

# the controller through the kit's stock flow; its routed netlist is co-simulated in Icarus, and its SPICE form
# runs in transistors
FLOW_RESULTS := build/flow/results/ihp-sg13g2/kotis_ctrl/base
FLOW_SOURCES := rtl/kotis_ctrl.sv flow/flow.sh flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
	flow/fastroute.tcl flow/post_cts.tcl

flow: build/flow/kotis_ctrl.v build/flow/kotis_ctrl.spice

$(FLOW_RESULTS)/6_final.gds: $(FLOW_SOURCES)
	flow/flow.sh

build/flow/kotis_ctrl.v: $(FLOW_RESULTS)/6_final.gds
	cp $(FLOW_RESULTS)/6_final.v $@

build/flow/kotis_ctrl.spice: $(FLOW_RESULTS)/6_final.gds flow/netlist.tcl flow/write_spice.tcl
	FLOW_RESULTS=$(FLOW_RESULTS) NETLIST=build/flow/kotis_ctrl_supplies.v openroad -exit -no_init -threads 1 \
		flow/netlist.tcl > build/flow/netlist.log 2>&1
	SPICE_OUT=$@ NETLIST=build/flow/kotis_ctrl_supplies.v yosys -q -l build/flow/write_spice.log -c flow/write_spice.tcl

layout: build/layout/kotis_sensor.gds

build/layout/kotis_sensor.gds: layout/kotis_sensor.py
	$(LAYOUT_PYTHON) layout/kotis_sensor.py $@

# the committed picture of the drawn core, remade by hand after a layout change
picture: build/layout/kotis_sensor.gds layout/render.py
	$(LAYOUT_PYTHON) layout/render.py build/layout/kotis_sensor.gds doc/kotis_sensor_layout.png

test: all
	$(PYTHON) -m pytest -q tests

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every configuration signs off at once, each in its own folder under build/signoff with its log in build/check,
# so that the short ones fill the cores that the long power runs leave idle. The drawn cores' configurations end
# first and run at a lower priority, so that they never slow the main configuration's longest runs. The logs are
# printed whole once every run has ended, then each verdict with its CPU time (the shell's children's times) and
# wall time; the target fails if any configuration failed.
LOW_PRIORITY := $(wildcard signoff/*_sensor.toml)

check: test
	@rm -rf build/check && mkdir -p build/check
	@for config in $(CONFIGURATIONS); do \
		name=$$(basename $$config .toml); \
		nice=0; case " $(LOW_PRIORITY) " in *" $$config "*) nice=10;; esac; \
		echo "signoff run $$config (nice $$nice), log in build/check/$$name.log"; \
		( start=$$(date +%s); nice -n $$nice signoff run $$config > build/check/$$name.log 2>&1; \
		  echo $$? > build/check/$$name.status; echo $$(( $$(date +%s) - start )) > build/check/$$name.wall; \
		  times > build/check/$$name.times ) & \
	done; wait
	@status=0; for config in $(CONFIGURATIONS); do \
		name=$$(basename $$config .toml); echo; echo "=== signoff run $$config"; cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; echo; echo "Verdicts:"; for config in $(CONFIGURATIONS); do \
		name=$$(basename $$config .toml); \
		cpu=$$(awk 'NR == 2 { for (i = 1; i <= NF; i++) { split($$i, part, "m"); total += part[1] * 60 + part[2] } } \
			END { printf "%.1f", total / 60 }' build/check/$$name.times); \
		wall=$$(awk '{ printf "%.1f", $$1 / 60 }' build/check/$$name.wall); \
		printf '%-32s %s (exit %s, %s CPU minutes, %s minutes)\n' "$$config" "$$(tail -n 1 build/check/$$name.log)" \
			"$$(cat build/check/$$name.status)" "$$cpu" "$$wall"; \
	done; echo "Pending rows (signoff/pending):"; cat signoff/pending; exit $$status

# one whole-circuit scan at tt and a chosen die temperature, controller co-simulated: flags, scan time
monitor: all
	signoff sim signoff/kotis.toml scan --corner tt --at temp=$(TEMP)

# each block's shortest bench at the crossings that CI does not run; the logs stay in build/crossings
CROSSING_CORNERS := ss_cold ff_hot_low tt_wcs tt_bcs ss_bcs ff_wcs
CROSSING_BENCHES := sensor tgate ladder comparator powerup
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/kotis_crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
		grep -E "^(row|$$bench)" build/crossings/$$bench.$$corner.log; \
	done; done

# vref up with vdd off, at every corner
powerup: all
	signoff sim signoff/kotis.toml powerup

# RECORDS
# The datasheet's figures and records, which CI does not run. plots writes the committed PNGs in doc/ and takes
# about 24 CPU minutes, most of it in the trip bench at three corners.
RECORDS := records/kotis_records.toml
RECORD_CORNERS := tt,ss_cold,ff_hot

plots: all
	$(PYTHON) tools/plots.py

# thermal noise of one rppd at typical, then the sensor's and the preamp's noise at 95 C at each corner
noise: all
	signoff sim $(RECORDS) noise_rppd --corner tt --at temp=95 --out build/records/noise_rppd
	signoff sim $(RECORDS) noise_sensor noise_preamp --corner $(RECORD_CORNERS) --at temp=95 -j 2 \
		--out build/records/noise

# trip shift per 1% of vref with the trim found at 1.0 V held
vref: all
	signoff sim $(RECORDS) vref --corner $(RECORD_CORNERS) -j 2 --out build/records/vref

# the model's long records at every corner (transfer, every trim code, vref moved by 2%); logs in build/records
MODEL_CORNERS := tt ss_cold ff_hot
model-records: all
	@mkdir -p build/records
	@status=0; for corner in $(MODEL_CORNERS); do \
		signoff sim $(RECORDS) model_records --corner $$corner --out build/records/model_$$corner \
			> build/records/model.$$corner.log 2>&1 || status=1; \
		grep -E "^(model_records|row)" build/records/model.$$corner.log; \
	done; exit $$status

clean:
	rm -rf build
