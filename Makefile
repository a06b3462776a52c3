PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := rx_term bias ctle_stage sampler ring ring_dac clkbuf retime_ff
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))
RTL := $(wildcard rtl/*.sv)
export PYTHONPATH := $(CURDIR)

.PHONY: all deps netlist rtl layout extract test lane lanes powerdown wake signoff check plots estimate tolerance ramps flow \
	clean codestep supplystep undone

all: netlist rtl layout

# PYTHON PACKAGES
# Every entry point installs what the project imports, so a fresh machine needs no other step.
deps: build/deps.ok

build/deps.ok: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# NETLISTS
# Several xschem runs at once need undo in memory, and a HOME with .xschem in it. ring_dac's own
# cells come from xschem/ through the library path and land in ring_dac.spice. We fail the netlist
# on xschem's comment for a missing symbol, since xschem writes nothing else for it.
netlist: $(NETLISTS)

build/netlist/ring_dac.spice: $(wildcard xschem/ring_dac_*.sch xschem/ring_dac_*.sym)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(CURDIR)/build/netlist/tmp_$* $<
	@test -s build/netlist/tmp_$*/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep 'IS MISSING' build/netlist/tmp_$*/$*.spice || { echo "xschem lacks a symbol for $*"; exit 1; }
	grep -v '^\.end$$' build/netlist/tmp_$*/$*.spice > $@
	@rm -rf build/netlist/tmp_$*

# LAYOUT
# Magic writes the ring's GDS from the drawing script. signoff extracts and checks it.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl > build/layout/ring.log 2>&1 \
		|| { cat build/layout/ring.log; exit 1; }
	@test -s $@ || { cat build/layout/ring.log; echo "magic wrote no ring.gds"; exit 1; }

# Outside signoff the benches take the ring from this extraction (rx.spice.leaf_path).
extract: build/extracted/ring.spice

build/extracted/ring.spice: build/layout/ring.gds build/netlist/ring.spice
	signoff extract signoff/ring.toml ring

# LOGIC
rtl: build/rtl/lint.ok

build/rtl/lint.ok: $(RTL)
	@mkdir -p build/rtl
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module rx_digital $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module rx_digital_path $(RTL)
	iverilog -g2012 -s rx_digital -o build/rtl/rx_digital.vvp $(RTL)
	iverilog -g2012 -s rx_digital_path -o build/rtl/rx_digital_path.vvp $(RTL)
	touch $@

# TESTS
test: deps netlist rtl
	$(PYTHON) -m pytest -q tests

# LANE
lane: deps netlist rtl layout
	signoff sim signoff/rx.toml lane --corner tt

# TWO LANES AND POWER-DOWN
# CI runs the two lanes at tt only, so this target runs ss and then ff, the second even when the
# first fails.
lanes: deps netlist rtl layout
	status=0; \
	signoff sim signoff/rx.toml lanes --corner ss || status=1; \
	signoff sim signoff/rx.toml lanes --corner ff || status=1; \
	exit $$status

# The pd current at each corner, then lane b's share of the running current at tt. The share is a
# transient of about 1,000 CPU-s and no row, so it runs here and not in CI.
powerdown: deps netlist rtl layout
	status=0; \
	for corner in tt ss ff; do signoff sim signoff/rx.toml powerdown --corner $$corner || status=1; done; \
	SIGNOFF_CORNER=tt $(PYTHON) -m rx.bench.powerdown --share || status=1; \
	exit $$status

# The front end waking from pd at tt and ss, its CTLE input common mode against run at the end of
# bring-up's bias wait. The report is written either way, and a miss or a failed run fails the target.
wake: deps netlist
	@mkdir -p build/wake
	status=0; \
	for corner in tt ss; do \
		SIGNOFF_CORNER=$$corner $(PYTHON) -m rx.bench.wake --output build/wake/$$corner.txt || status=1; \
	done; \
	exit $$status

# SIGN-OFF
# Both configurations run even when the first fails, and either failing fails the target.
signoff: deps netlist rtl layout
	status=0; \
	signoff run signoff/rx.toml || status=1; \
	signoff run signoff/ring.toml || status=1; \
	exit $$status

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The eye comes from the last make lane, whose run folder signoff keeps.
LANE_RUN := build/signoff/rx.sim.lane/spec/lane/tt
plots: deps netlist extract
	$(PYTHON) -m rx.model.channel --plot doc/channel_loss.png
	$(PYTHON) -m rx.plot eye $(LANE_RUN) doc/eye_tt.png
	$(PYTHON) -m rx.bench.ring --plot doc/ring_codes.png
	$(PYTHON) -m rx.bench.model --training-plot doc/training.png
	$(PYTHON_EXE) layout/plot.py --gds build/layout/ring.gds --output doc/ring_layout.png

# LONG RUNS
# Not part of CI. Their output is kept in build/ and recorded in doc/, failures too.
estimate: rtl
	flow/estimate.sh dsw
	flow/estimate.sh packer

# The model's inputs are measured once a corner, and the sweeps read them
TOLERANCE_CORNERS := tt ss ff
TOLERANCE := build/tolerance

tolerance: deps netlist extract
	@mkdir -p $(TOLERANCE)
	set -e; for corner in $(TOLERANCE_CORNERS); do \
		SIGNOFF_CORNER=$$corner $(PYTHON) -m rx.bench.tolerance measure --output $(TOLERANCE)/$$corner/measure.txt; \
		for sweep in frequency jitter margin; do \
			SIGNOFF_CORNER=$$corner $(PYTHON) -m rx.bench.tolerance $$sweep --output $(TOLERANCE)/$$corner/$$sweep.txt; \
		done; \
	done
	$(PYTHON) -m rx.plot frequency doc/frequency_tolerance.png $(TOLERANCE_CORNERS:%=$(TOLERANCE)/%/frequency.txt)
	$(PYTHON) -m rx.plot jitter doc/jitter_tolerance.png $(TOLERANCE_CORNERS:%=$(TOLERANCE)/%/jitter.txt)
	$(PYTHON) -m rx.plot margin doc/bathtub.png $(TOLERANCE_CORNERS:%=$(TOLERANCE)/%/margin.txt)
	$(PYTHON) -m rx.plot eyes doc/eye_corners.png > $(TOLERANCE)/eyes.txt
	cat $(TOLERANCE)/eyes.txt

# The loop along the supply and temperature ramps at each corner
ramps: deps netlist extract
	@mkdir -p build/ramps
	for corner in tt ss ff; do \
		$(PYTHON) -m rx.bench.model --ramps --corner $$corner > build/ramps/$$corner.txt 2>&1; \
		status=$$?; cat build/ramps/$$corner.txt; [ $$status -eq 0 ] || exit $$status; \
	done

# The transistor lane at tt while the ring's codes change mid-block, one fine step and one band move.
# The report is written either way, and errors in either run fail the target.
CODESTEP := build/codestep

codestep: deps netlist rtl extract
	@mkdir -p $(CODESTEP)
	SIGNOFF_CORNER=tt $(PYTHON) -m rx.bench.codestep --folder $(CODESTEP)/tt --output $(CODESTEP)/tt.txt

# The model at tt with the ring stepped by a 50 mV supply step, at each supply sensitivity in ppm/mV
SUPPLY_SENSITIVITY := 298 100
SUPPLYSTEP := build/supplystep

# A failed measurement writes its message here, so the file goes and the next make measures again
$(TOLERANCE)/tt/measure.txt: | deps netlist extract
	SIGNOFF_CORNER=tt $(PYTHON) -m rx.bench.tolerance measure --output $@ || { rm -f $@; exit 1; }

supplystep: deps netlist extract $(TOLERANCE)/tt/measure.txt
	@mkdir -p $(SUPPLYSTEP)
	set -e; for sensitivity in $(SUPPLY_SENSITIVITY); do \
		SIGNOFF_CORNER=tt $(PYTHON) -m rx.bench.tolerance supply --sensitivity $$sensitivity \
			--output $(SUPPLYSTEP)/tt_$${sensitivity}ppm_per_mv.txt; \
	done

# The logic through the stock OpenROAD flow, timed at the slow and fast corners and the ring's
# top code, and its power at tt
flow: deps rtl
	$(PYTHON) -m rx.bench.flow

# Each logic fix undone in a copy by its patch in tests/undone, where its named tests must fail
undone: deps rtl
	@mkdir -p build/undone
	$(PYTHON) -m rx.bench.undone > build/undone/result.txt; \
		status=$$?; cat build/undone/result.txt; exit $$status

doc/logic_layout.png: build/flow/results/sky130hd/rx_digital/base/6_final.gds
	$(PYTHON_EXE) layout/plot.py --gds $< --output $@ --width 450

clean:
	rm -rf build
