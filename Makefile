# drumroll-dac: build, benches and tests.
#   make tone    the main job: 1 GS/s tone at typical on transistors, SFDR, power, spectrum PNG
#   make check   unit tests, then signoff on every configuration in signoff/
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all deps logic test check tone mismatch unit lane logic-tr clean

all: logic

# Python packages the project imports (numpy, matplotlib, pytest); tools are checked, not installed here.
deps:
	@$(PYTHON) -c 'import numpy, matplotlib, pytest' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# --- logic: rtl/dac_logic.sv -> sky130_fd_sc_hd -> SPICE netlist in the kit's port order ---
logic:
	@echo "logic: not built yet" >&2; exit 1

# --- characterisation benches (results recorded in docs/) ---
mismatch:
	@echo "mismatch: not built yet" >&2; exit 1
unit:
	@echo "unit: not built yet" >&2; exit 1
lane:
	@echo "lane: not built yet" >&2; exit 1
logic-tr:
	@echo "logic-tr: not built yet" >&2; exit 1

# --- tests and sign-off ---
test: deps
	$(PYTHON) -m pytest -q tests

check: test logic
	$(SIGNOFF) run signoff/dac.toml

tone: deps logic
	@echo "tone: not built yet" >&2; exit 1

clean:
	rm -rf build
