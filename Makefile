# yelring: netlists, logic, tests, sign-off and the demo.
# Leaf cells are xschem schematics cells/NAME/NAME.sch, netlisted into build/netlist/NAME.spice;
# the logic's co-simulation library is built by rtl/rtl.mk into build/rtl/.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := $(notdir $(wildcard cells/*))
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
CORNER     ?= tt
VENV       := .venv
PYTHON     := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all netlists layout extracted test pytest signoff signoff-osc demo plots beh bench flow crossings clean venv

all: netlists rtl

# the project's python packages, pinned; benches and tests run with this python first on PATH
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/rtl.mk

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem; 'set undo_type memory' lets several runs start at once.
.SECONDEXPANSION:
build/netlist/%.spice: cells/%/$$*.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The drawn oscillator: layout/osc.tcl in Magic writes build/layout/osc.gds.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout: build/layout/osc.gds
build/layout/osc.gds: layout/osc.tcl
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/osc.log 2>&1 </dev/null || { tail -20 build/layout/osc.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS; see build/layout/osc.log"; exit 1; }

# The drawn oscillator's extraction, for runs outside the sign-off (the sign-off extracts its own).
extracted: build/extracted/osc.spice
build/extracted/osc.spice: build/layout/osc.gds build/netlist/osc.spice signoff/osc.toml
	signoff extract signoff/osc.toml osc

# The project's own tests: measurements, the logic's cocotb bench, the behavioural loop.
pytest: venv netlists extracted rtl
	$(PYTHON) -m pytest -q tests tb

# The sign-off: only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN lists what is pending.
signoff: venv netlists layout rtl
	signoff run signoff/yelring.toml

# The drawn oscillator's own sign-off: DRC, LVS and its band row on the extraction.
signoff-osc: venv netlists layout
	signoff run signoff/osc.toml

# the project's tests beside the sign-off: both run, and either failing fails
test: venv netlists layout rtl
	@echo "==== signoff/pending: what is not met or not built yet ===="
	@cat signoff/pending
	$(MAKE) -j3 --output-sync=target pytest signoff-osc signoff

# One bench at one corner while designing: make bench B=osc_tune [CORNER=tt]
bench: venv netlists layout rtl
	signoff sim signoff/yelring.toml $(B) --corner $(CORNER)

# The whole transistor loop locking at tt, and its lock-transient plot in doc/plots/.
demo: venv netlists layout rtl
	signoff sim signoff/yelring.toml loop --corner tt
	$(PYTHON) doc/plot.py lock build/signoff/yelring.sim.loop/spec/loop/tt/run.raw \
	  doc/plots/lock_transient.png "Whole transistor loop, N = 12, tt, schematic (make demo)"

# The datasheet's other plots (generated; doc/plot.py is their generator): the ring per band over
# the pump's window at every corner and temperature, phase noise by source at tt, the phase step.
plots: venv netlists layout rtl
	signoff sim signoff/yelring.toml bands
	$(PYTHON) doc/plot.py tuning build/signoff/yelring.sim.bands/spec/bands \
	  doc/plots/tuning_corners.png "Ring per band over the pump's window, extracted oscillator (make plots)"
	signoff sim signoff/yelring.toml model --corner tt
	$(PYTHON) doc/plot.py phase_noise build/signoff/yelring.sim.model/spec/model/tt/phase_noise.json \
	  doc/plots/phase_noise_tt.png
	$(KLAYOUT_PYTHON) doc/layout_plot.py build/layout/osc.gds doc/plots/osc_layout.png
	signoff sim signoff/yelring.toml step --corner tt
	$(PYTHON) doc/plot.py step build/signoff/yelring.sim.step/spec/step/tt/step.csv \
	  doc/plots/step_tt.png "1 ns phase step at tt, N = 12: transistors and model (make plots)"

# The behavioural loop (every block a stand-in) at N = 12 and 20: the fast check of the logic.
beh: venv rtl
	$(PYTHON) benches/pll.py loop --behavioural all --m 6 --out build/beh/n12
	$(PYTHON) benches/pll.py loop --behavioural all --m 10 --out build/beh/n20

# The logic through the kit's OpenROAD flow (sky130hd, slow and fast libraries), into build/flow/.
flow:
	flow/run.sh build/flow

# Every block's shortest bench at the crossings of supply, temperature and passives, and at tt,
# ss and ff beside them: run once outside CI (about 3.8 CPU-hours).
CROSS_BENCHES := bias_start osc_tune osc_park vi_iv cp_int_iv cp_prop_iv hold_preset vcwin_thr pfd_reset \
  div2_fmax divm_fmax div16_fmax cgate_glitch obuf_edges
crossings: venv netlists layout
	signoff sim benches/crossings.toml $(CROSS_BENCHES) \
	  --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high,tt,ss,ff -j 3 --out build/signoff/crossings

clean:
	rm -rf build
