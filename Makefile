# REDMUL build: xschem leaf cells to SPICE, Verilog-A to OSDI, and the project's runs.
# Every target builds from source; build/ is never committed.

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH      := $(wildcard xschem/*.sch)
NET      := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
VA       := $(wildcard model/*.va)
OSDI     := $(patsubst model/%.va,build/osdi/%.osdi,$(VA))

.PHONY: all netlist osdi venv layout test loop signoff model-loop sweeps crossings plots flow clean

# A virtual environment inside the clone for the Python that the tests and benches import; it
# sees the system's site packages, so a package already there is not fetched again.
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: netlist osdi venv layout

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --disable-pip-version-check -q numpy scipy pytest matplotlib
	$(PYTHON) -c 'import numpy, scipy, pytest, matplotlib'
	@touch $@

netlist: $(NET)

# xschem writes the top cell's .subckt lines commented; signoff reads them as they are.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The drawn line: Magic writes GDS and extractions under build/layout, and the block's schematic
# for LVS is its four blocks and their leaves without the estimated wire loads.
LEAVES_LINE := stg stge dmyl invl invsl nand2l nand2ls nand3l muxfb mux_hb tinvl
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/line.gds build/layout/line_schematic.spice

build/layout/line.gds: layout/line.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/line.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep '^line:' build/layout/magic.log
	@test -s $@ || { echo "magic wrote no GDS"; exit 1; }

build/layout/line_schematic.spice: ip/line.spice ip/mux_in.spice ip/vcdl.spice ip/mux_tap.spice ip/inv.spice \
		$(patsubst %,build/xschem/%.spice,$(LEAVES_LINE))
	@mkdir -p build/layout
	{ cat $(filter ip/%,$^); for f in $(filter build/%,$^); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$f; done; } \
	  | grep -v '^Cw_' > $@

osdi: $(OSDI)

# OpenVAF compiles for the host's own CPU unless told otherwise: generic code runs on any x86-64.
# The Makefile is a prerequisite so that a change of these flags rebuilds the models.
build/osdi/%.osdi: model/%.va Makefile
	@mkdir -p build/osdi
	openvaf --target_cpu generic -o $@ $<

test: all
	$(PYTHON) -m pytest -q tests

# The main job: the whole transistor loop at the typical corner, from pre_v to lock (about 50
# CPU-minutes; CI runs the loop bench's settling and transistor runs instead).
loop: all
	signoff sim signoff/redmul.toml loop_whole --corner tt -j 1 --out build/loop_whole

# The loop bench (the model's fit, the settling run, the transistor run and the model's step), at
# typical.
loop-model: all
	signoff sim signoff/redmul.toml loop --corner tt -j 2 --out build/loop_model

# The model bench (fit, false-lock sweep, jitter budget, relock sweep) and the ripple bench at
# every corner.
model-bench: all
	signoff sim signoff/redmul.toml model -j 4 --out build/model_bench

ripple: all
	signoff sim signoff/redmul.toml ripple -j 1 --out build/ripple

# The control logic through the stock OpenROAD flow to a routed layout, with its slack at the
# slow and fast corners (the flow's own `make lvs` fails with this install and is not run).
flow:
	signoff sim signoff/redmul.toml logic_flow --out build/flow

# The whole sign-off, as CI runs it.
signoff: all
	signoff run signoff/redmul.toml

# The behavioural loop model at typical (lock from several starts, harmonic starts included).
model-loop: osdi venv
	$(PYTHON) model/run_loop.py

# The model's whole false-lock grid at every corner (harmonics 2.00, 2.03, 3.00 and 3.03 Tref,
# 25, 50 and 75% duty), outside CI; each corner's log is kept under doc/sweeps/.
sweeps: all
	@mkdir -p doc/sweeps
	for c in tt ss ff; do \
	  MODEL_GRID=full signoff sim signoff/redmul.toml model --corner $$c -j 1 --out build/sweeps/$$c; \
	  cp build/sweeps/$$c/spec/model/$$c/command.log doc/sweeps/$$c.log || exit 1; \
	done

# Each block's shortest bench at the corners CI leaves out (slow and cold, fast and hot at low
# supply, sf, fs, passives against transistors); results, failures too, in doc/crossings.md.
crossings: all
	$(PYTHON) tb/crossings.py

clean:
	rm -rf build
