# drumroll-dac: build, benches and tests.
#   make tone    the main job: 1 GS/s tone at typical on transistors, SFDR, power, spectrum PNG
#   make check   unit tests, then signoff on every configuration in signoff/
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
JOBS ?= $(shell nproc)
TONE_DIR := build/signoff/dac.sim.tone/spec/tone/tt

.PHONY: all deps logic test check tone mismatch unit lane logic-tr cx avdd-drop clean

all: logic

# Python packages the project imports (numpy, matplotlib, pytest); tools are checked, not installed here.
deps:
	@$(PYTHON) -c 'import numpy, matplotlib, pytest' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# --- logic: rtl/dac_logic.sv -> sky130_fd_sc_hd -> SPICE netlist in the kit's port order ---
logic:
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c rtl/synth.tcl
	openroad -exit -no_init -log build/logic/openroad.log rtl/cdl.tcl > /dev/null
	$(PYTHON) rtl/netlist.py build/logic/dac_logic.cdl \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice build/logic/dac_logic.sp

# --- characterisation benches (results recorded in doc/) ---
mismatch: logic
	$(SIGNOFF) sim -j 2 benches/char.toml mismatch --corner tt --samples 2
unit: logic
	$(SIGNOFF) sim -j 2 benches/char.toml unit --corner tt,ss_cold,ff_hot
lane: logic
	$(SIGNOFF) sim -j 2 benches/char.toml lane --corner tt,ss_cold,ff_hot
cx: logic
	$(SIGNOFF) sim -j 2 benches/char.toml cx --corner tt,ss_cold,ff_hot
avdd-drop: logic
	$(SIGNOFF) sim -j 1 benches/char.toml avdd_drop --corner tt
logic-tr:
	$(MAKE) logic
	$(SIGNOFF) sim -j 2 benches/char.toml logic_tr --corner $(CORNER)

# --- tests and sign-off ---
test: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ (the locked *.limits.toml are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: test logic
	@set -e; for c in $(CONFIGS); do echo "signoff run $$c"; $(SIGNOFF) run -j $(JOBS) $$c; done

# the main job: whole DAC on transistors at typical; prints sfdr_db and power_mw, writes the spectrum
tone: deps logic
	$(SIGNOFF) sim -j 1 signoff/dac.toml tone --corner tt
	$(PYTHON) scripts/spectrum_png.py $(TONE_DIR)/tone.dat --period 1e-9 --samples 128 --bin 31 \
	  --out build/tone_spectrum_tt.png --title "tone, tt, schematic: 31/128 fs at 1 GS/s"
	@echo "spectrum: build/tone_spectrum_tt.png"

clean:
	rm -rf build
