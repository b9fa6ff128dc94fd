# drumroll-dac: build, benches, plots and tests
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
JOBS ?= $(shell nproc)
TONE_DIR := build/signoff/dac.sim.tone/spec/tone/tt

.PHONY: all deps logic layout layout-png extract test check tone mismatch unit lane logic-tr cx avdd-drop margins startup crossings plots step-png network-png rz-spectra-png spectra inl-histogram logic-bench flow flow-png clean

all: logic extract

# Python packages the project imports (numpy, matplotlib, pytest); tools are checked, not installed here.
deps:
	@$(PYTHON) -c 'import numpy, matplotlib, pytest, klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# --- logic: rtl/dac_logic.sv -> sky130_fd_sc_hd -> SPICE netlist in the kit's port order ---
logic:
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c rtl/synth.tcl
	openroad -exit -no_init -log build/logic/openroad.log rtl/cdl.tcl > /dev/null
	$(PYTHON) rtl/netlist.py build/logic/dac_logic.cdl \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice build/logic/dac_logic.sp

# --- the logic's own benches: Icarus around the model, and the kit's stock OpenROAD flow (build/flow) ---
logic-bench:
	$(PYTHON) scripts/logic_bench.py
flow:
	bash flow/run.sh
flow-png: flow
	$(LAYOUT_PYTHON) flow/png.py

# --- the drawn core: layout/dac_core.py -> GDS; Magic's extraction -> the netlist signoff simulates ---
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
layout:
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/dac_core.py
layout-png: layout
	$(LAYOUT_PYTHON) layout/png.py
extract: layout
	$(SIGNOFF) extract layout/extract.toml dac_core
	$(PYTHON) scripts/core_netlist.py build/extracted/dac_core.spice ip/dac_resnet.sp build/layout/dac_core.spice

# --- characterisation benches (results recorded in doc/); benches/char.toml names the extracted core ---
mismatch: logic extract
	$(SIGNOFF) sim -j 2 benches/char.toml mismatch --corner tt --samples 2
unit: logic extract
	$(SIGNOFF) sim -j 2 benches/char.toml unit --corner tt,ss_cold,ff_hot
lane: logic extract
	$(SIGNOFF) sim -j 3 benches/char.toml lane lane_rz --corner tt,ss_cold,ff_hot
cx: logic extract
	$(SIGNOFF) sim -j 2 benches/char.toml cx --corner tt,ss_cold,ff_hot
avdd-drop: logic extract
	$(SIGNOFF) sim -j 1 benches/char.toml avdd_drop --corner tt
logic-tr:
	$(MAKE) logic extract
	$(SIGNOFF) sim -j 2 benches/char.toml logic_tr --corner $(CORNER)

# margins and start-up run at tt, ss_cold and ff_hot unless CORNER is given (CORNER=sf_cold)
MAIN_CORNERS := tt,ss_cold,ff_hot
PICKED_CORNERS = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),$(MAIN_CORNERS))
margins: logic extract
	$(SIGNOFF) sim -j 3 benches/char.toml margins --corner $(PICKED_CORNERS)
startup: logic extract
	$(SIGNOFF) sim -j 3 benches/char.toml startup --corner $(PICKED_CORNERS)

# the crossings of doc/crossings.md, once, outside CI (about an hour on 8 cores)
# The locked dc rows run every corner at -40 and 85 C, so dc takes each group's own temperature.
HOT_CROSSINGS := ss_hot_low,ff_hot_low,ff_hot_rchigh,sf_hot,fs_hot,fs_hot_rchigh
COLD_CROSSINGS := ff_cold_high,ss_cold_rclow,sf_cold,fs_cold
ROOM_CROSSINGS := sf_typ,fs_typ
CROSSINGS := $(HOT_CROSSINGS),$(COLD_CROSSINGS),$(ROOM_CROSSINGS)
crossings: logic extract
	$(SIGNOFF) sim -j $(JOBS) benches/char.toml unit --corner $(CROSSINGS)
	$(SIGNOFF) sim -j $(JOBS) benches/char.toml margins --corner $(CROSSINGS)
	$(SIGNOFF) sim -j $(JOBS) benches/char.toml startup --corner $(CROSSINGS)
	$(SIGNOFF) sim -j $(JOBS) benches/char.toml dc --corner $(HOT_CROSSINGS) --samples 8 --at temp=85
	$(SIGNOFF) sim -j $(JOBS) benches/char.toml dc --corner $(COLD_CROSSINGS) --samples 8 --at temp=-40
	$(SIGNOFF) sim -j $(JOBS) benches/char.toml dc --corner $(ROOM_CROSSINGS) --samples 8 --at temp=27
	$(SIGNOFF) sim -j $(JOBS) benches/char.toml lane lane_rz --corner $(CROSSINGS)
	$(SIGNOFF) sim -j $(JOBS) benches/char.toml step --corner ss_hot_low
	$(SIGNOFF) sim -j $(JOBS) benches/char.toml tone tone_rz --corner $(CROSSINGS)

# --- the real-number model (outside CI; results in doc/model.md) ---
# Parameters from the block benches at each corner (benches/char.toml model_params), then the
# model's 1024-sample spectra; and the model's INL and DNL over mismatch draws with the dc
# bench's 16 transistor samples at tt, 27 C beside them. UNIT_SIGMA_PCT is the unit current
# sigma that make mismatch measured (sigma_iu_pct 1.092 and 1.028 % in its two samples of 200
# devices at tt; 1.06 % pooled).
MODEL_PARAMS := build/sim-model-params/spec/model_params
UNIT_SIGMA_PCT ?= 1.06
spectra: deps logic extract
	$(SIGNOFF) sim -j 2 benches/char.toml model_params --corner tt,ss_cold,ff_hot --out build/sim-model-params
	$(PYTHON) scripts/model_figures.py spectra --work build/model-spectra --png doc/model_spectra.png \
	  --params tt=$(MODEL_PARAMS)/tt/model_params.txt ss_cold=$(MODEL_PARAMS)/ss_cold/model_params.txt \
	  ff_hot=$(MODEL_PARAMS)/ff_hot/model_params.txt
inl-histogram: deps logic extract
	$(SIGNOFF) sim -j 2 benches/char.toml model_params --corner tt --out build/sim-model-params-tt
	$(SIGNOFF) sim -j 2 signoff/dac.toml dc --corner tt --samples 16 --at temp=27 --out build/sim-model-dc
	$(PYTHON) scripts/model_figures.py inl-histogram --sigma-pct $(UNIT_SIGMA_PCT) --draws 2000 --seed 1 \
	  --params build/sim-model-params-tt/spec/model_params/tt/model_params.txt \
	  --png doc/model_inl_histogram.png 'build/sim-model-dc/spec/dc/*/dc.dat'

# --- tests and sign-off ---
test: deps
	$(PYTHON) -m pytest -v tests

# every configuration in signoff/ (the locked *.limits.toml are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: test logic extract
	@set -e; for c in $(CONFIGS); do echo "signoff run $$c"; $(SIGNOFF) run -j $(JOBS) $$c; done

# the main job: whole DAC on transistors at typical; prints sfdr_db and power_mw, writes the spectrum
tone: deps logic extract
	$(SIGNOFF) sim -j 1 signoff/dac.toml tone --corner tt
	$(PYTHON) scripts/spectrum_png.py $(TONE_DIR)/tone.dat --period 1e-9 --samples 128 --bin 31 \
	  --out build/tone_spectrum_tt.png --title "tone, tt, extracted core: 31/128 fs at 1 GS/s"
	@echo "spectrum: build/tone_spectrum_tt.png"

# --- datasheet plots in doc/, each from its own run at tt on the extracted core ---
STEP_RUN := build/sim-doc-step
CX_RUN := build/sim-doc-cx
plots: step-png network-png
step-png: deps logic extract
	$(SIGNOFF) sim -j 1 signoff/dac.toml step --corner tt --out $(STEP_RUN)
	$(PYTHON) scripts/step_png.py $(STEP_RUN)/spec/step/tt/step.dat benches/step_words.txt \
	  --out doc/step_tt.png \
	  --title "Full-scale steps, extracted core, tt (signoff sim signoff/dac.toml step --corner tt)"
network-png: deps logic extract
	$(SIGNOFF) sim -j 1 benches/char.toml cx --corner tt --out $(CX_RUN)
	$(PYTHON) scripts/network_png.py $(CX_RUN)/spec/cx/tt/run.log --out doc/network_tt.png \
	  --title "Output network from its transfer functions (numpy), C_x and C_o of the extracted core at tt (cx bench) with the bench's 0.5 pF"

# The NRZ and RZ tones run in one call: signoff sim empties its --out folder first.
SPECTRA_RUN ?= build/sim-doc-tone
TONE_RZ_NRZ := $(SPECTRA_RUN)/spec/tone/tt/tone.dat
TONE_RZ_RZ := $(SPECTRA_RUN)/spec/tone_rz/tt/tone_rz.dat
rz-spectra-png: deps logic extract
	$(SIGNOFF) sim -j 2 signoff/dac.toml tone tone_rz --corner tt --out $(SPECTRA_RUN)
	$(PYTHON) scripts/rz_spectra_png.py $(TONE_RZ_NRZ) $(TONE_RZ_RZ) --period 1e-9 --samples 128 --bin 31 \
	  --out doc/spectra_nrz_rz_tt.png \
	  --title "NRZ and RZ tones to 2 fs, extracted core, tt (signoff sim signoff/dac.toml tone tone_rz)"

clean:
	rm -rf build
