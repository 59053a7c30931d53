# localosc-pushpush: targets in the order a designer uses them.
# make osc CORNER=ss_cold VDD=1.08 T=-20 CODE=7 VT=0.98 (STEP=1: a 1 ps time step)
CORNER ?= tt
VDD    ?= 1.2
T      ?= 27
CODE   ?= 3
VT     ?= 0.54
STEP   ?= 2
PYTHON ?= python3
SHELL  := /bin/bash

.PHONY: tables osc isf mode band layout extract model sweep datasheet test

# The runs outside signoff simulate pp_core's extraction: drawn, extracted and merged first when
# it is missing or older than the core's schematics (the list of signoff/pp_core.toml) or its
# layout code (a fresh clone builds it).
MERGED   := build/merged/pp_core.spice
CORE_SCH := $(shell $(PYTHON) -c "import tomllib; print(*tomllib.load(open('signoff/pp_core.toml', 'rb'))['library']['schematic'])")
$(if $(CORE_SCH),,$(error make: no schematic list read from signoff/pp_core.toml))
CORE_SRC := $(CORE_SCH) $(wildcard pushpush/lay*.py) pushpush/merge.py

# pp_core drawn, extracted by signoff, its fingers merged (make layout, make extract, make test)
define EXTRACT
	$(PYTHON) -m pushpush.layout
	signoff extract signoff/pp_core.toml pp_core
	$(PYTHON) -m pushpush.merge
endef

$(MERGED): $(CORE_SRC)
	$(EXTRACT)

osc isf mode band: $(MERGED)

tables:                       # gm/ID, fT and inverter delay tables of sg13_lv at tt -> tables/
	$(PYTHON) -m pushpush.tables tables

osc:                          # a transient of the whole oscillator from EN, with its figures
	$(PYTHON) -m pushpush.run_osc $(CORNER) $(VDD) $(T) $(CODE) $(VT) $(STEP)

isf:                          # the phase-noise estimate (impulse sensitivity and .noise)
	$(PYTHON) -m pushpush.isf --corner $(CORNER) --vdd $(VDD) --temp $(T)

mode:                         # the mode bench: six starts, the phase each settles to (R1)
	$(PYTHON) -m pushpush.mode --corner $(CORNER)

band:                         # the band sweep: every core code, both VT ends, every resonator code
	$(PYTHON) -m pushpush.band --sweep --corner $(CORNER)

layout:                       # pp_core drawn with the kit's PCells -> build/layout/pp_core.gds and its PNG
	$(PYTHON) -m pushpush.layout

extract:                      # pp_core's extraction, its fingers merged; tune and osc at tt on it
	$(EXTRACT)
	signoff sim signoff/pushpush.toml tune osc --corner tt

model sweep datasheet:
	@echo "make $@: not built yet (signoff/pending lists it)" >&2; exit 2

test:                         # the drawn core, the tests, both sign-off runs, bench times, the pending list
	$(EXTRACT)
	$(PYTHON) -m pytest -q tests
	@mkdir -p build; status=0; set -o pipefail; \
	start=$$(date +%s); signoff run signoff/pp_core.toml 2>&1 | tee build/signoff_pp_core.log || status=$$?; \
	echo "--- signoff run of pp_core took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run signoff/pushpush.toml 2>&1 | tee build/signoff_run.log || status=$$?; \
	echo "--- signoff run of pushpush took $$(( $$(date +%s) - start )) s; each bench's CPU and wall time (R6, D7)"; \
	$(PYTHON) -m pushpush.runtimes || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- the verdicts, signoff's last lines (exit status $$status):"; \
	tail -n 1 build/signoff_pp_core.log; tail -n 1 build/signoff_run.log; \
	exit $$status
