# Amble-wake: build, simulate and sign off.  `make sim CORNER=tt` runs the whole receiver at one
# corner; `make test` runs the project's pytest cases, then `signoff run` on every configuration in
# signoff/, then prints signoff/pending.
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the kit ihp-sg13g2)
endif
export PDK_ROOT
CORNER ?= tt
SEED ?= 7
CELLS := wur_bias wur_det wur_amp wur_osc
VENV := build/venv
PY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist rtl sim corners mc test pytest signoff pending venv clean \
        model layout drc lvs pex datasheet

all: netlist rtl

# ---- Python: numpy, scipy, matplotlib, pytest in a venv of the project's own -------------------
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- leaf cells: the xschem schematics (the source, drawn by hand) -> SPICE subcircuits in build/xschem --
netlist: $(CELLS:%=build/xschem/%.spice)
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/xschem-home/.xschem
	# xschem wants a writable HOME with a .xschem folder; give it one of the build's own
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< >build/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; cat build/xschem/$*.log; exit 1; }
	! grep -q 'IS MISSING' $@ || { echo "netlist of $* names a missing symbol"; exit 1; }

# ---- detection logic -----------------------------------------------------------------------------
include rtl/Makefile.inc

# ---- simulation ------------------------------------------------------------------------------------
sim: netlist rtl venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/wur.toml rx --corner $(CORNER) --samples 0

corners: netlist rtl venv
	for b in rx wake start amp_loop pd; do
	  for c in tt slow_cold fast_hot; do
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/wur.toml $$b --corner $$c --samples 0 --out build/signoff/$$b.$$c
	  done
	done

mc: netlist rtl venv
	@echo "mismatch sweeps with a chosen seed are not built yet (signoff/pending: mismatch)"; exit 1

# ---- tests and sign-off ---------------------------------------------------------------------------
test: pytest signoff pending

pytest: venv netlist rtl
	$(PY) -m pytest -q tests

signoff: netlist rtl venv
	status=0
	for cfg in $(CONFIGS); do
	  echo "== signoff run $$cfg"
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$cfg || status=1
	done
	exit $$status

pending:
	@echo "== signoff/pending: open rows (figures not yet met, parts not yet built)"
	@cat signoff/pending

# ---- parts of the specification not built yet: each fails plainly --------------------------------
model layout drc lvs pex datasheet:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build
