# Amble-wake: build, simulate and sign off.  `make sim CORNER=tt` runs the whole receiver at one
# corner; `make test` runs the project's pytest cases, then `signoff run` on every configuration in
# signoff/, then the design figures that no row judges (make figures), then prints signoff/pending.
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

.PHONY: all netlist rtl sim corners mc test pytest signoff figures pending venv clean \
        model layout extract drc lvs pex datasheet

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

# The logic's stock OpenROAD flow (flow/run.sh): routed layout, slacks at slow and fast, power at
# typical; results, logs and reports in build/flow, figures printed by python3 -m wur.flow
.PHONY: flow
flow:
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH sh flow/run.sh build/flow

# The logic's layout picture for the datasheet (committed), from the last make flow's final GDS
.PHONY: logic-png
logic-png:
	test -f build/flow/results/ihp-sg13g2/wur_logic/base/6_final.gds || { echo "make flow first"; exit 1; }
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	  -rd gds=build/flow/results/ihp-sg13g2/wur_logic/base/6_final.gds -rd png=doc/logic_layout.png \
	  -rd px=600 -r layout/plot.py

# ---- simulation ------------------------------------------------------------------------------------
sim: netlist rtl venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/wur.toml rx --corner $(CORNER) --samples 0

corners: netlist rtl venv
	for b in rx wake start amp_loop pd; do
	  for c in tt slow_cold fast_hot; do
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/wur.toml $$b --corner $$c --samples 0 --out build/signoff/$$b.$$c
	  done
	done

# A wider mismatch sweep than CI's, outside CI: the short benches at tt, MC_SAMPLES samples drawn from
# SEED (signoff sim --seed), two runs at a time; min, max and mean of each figure by wur/mc.py into
# build/mc/seed$(SEED)/summary.md (recorded in doc/crossings.md, "Mismatch sweep"). Fails on any failed run.
# SCHEMATIC=1 (the default) simulates every cell from its schematic; SCHEMATIC=0 takes the drawn cells'
# extracted netlists where signoff/wur.toml names them (as make crossings does).
MC_SAMPLES ?= 20
MC_BENCHES ?= amp_loop start step
SCHEMATIC ?= 1
mc: netlist rtl venv
	status=0
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/wur.toml $(MC_BENCHES) --corner tt \
	  --samples $(MC_SAMPLES) --seed $(SEED) $(if $(filter 1,$(SCHEMATIC)),--schematic) -j 2 \
	  --out build/mc/seed$(SEED) || status=1
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 -m wur.mc build/mc/seed$(SEED) || status=1
	exit $$status

# ---- tests and sign-off ---------------------------------------------------------------------------
test: pytest signoff figures pending

pytest: venv netlist rtl
	$(PY) -m pytest -q tests

signoff: netlist rtl venv layout extract
	status=0
	for cfg in $(CONFIGS); do
	  echo "== signoff run $$cfg"
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$cfg || status=1
	done
	exit $$status

# The design figures that no row judges, at the three corners of signoff/wur.toml on the extracted core:
# the detector's RF input against Magic's full extraction (rfin) and the -60 dBm step over the chain's
# noise (noise; design review R21, R26). `signoff run` runs only the benches that rows use, so CI runs
# these by `signoff sim`; a bench that fails fails the target. Figures in build/signoff/figures.
FIGURE_BENCHES := rfin noise
figures: netlist rtl venv layout extract
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/wur.toml $(FIGURE_BENCHES) \
	  --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/signoff/figures

pending:
	@echo "== signoff/pending: open rows (figures not yet met, parts not yet built)"
	@cat signoff/pending

# ---- parts of the specification not built yet: each fails plainly --------------------------------
model datasheet:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build

# ---- the drawn core: layout/core.tcl in Magic with the kit's generators; EXTBlock added after -------
# (the kit's Magic rules write rppd and rhigh without it, and rhigh without nSD); drc, lvs, pex of signoff/core.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := wur_det wur_amp

layout: $(DRAWN:%=build/layout/%.gds)
$(DRAWN:%=build/layout/%.gds) &: layout/core.tcl layout/extblock.py
	mkdir -p build/layout/magic
	rm -f $(DRAWN:%=build/layout/magic/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	grep 'errors in Magic' build/layout/magic.log
	for c in $(DRAWN); do
	  klayout -zz -rd in=build/layout/magic/$$c.gds -rd out=build/layout/$$c.gds -r layout/extblock.py
	done

# The drawn cells' extracted netlists (capacitance only) as the benches of signoff/wur.toml simulate
# them: Magic's netlist from `signoff extract`, parallel fingers and units merged (wur/reduce.py)
extract: layout netlist venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff extract signoff/core.toml
	for c in $(DRAWN); do
	  $(PY) -m wur.reduce build/extracted/$$c.spice build/extracted/$$c.reduced.spice
	done

drc lvs pex: layout netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/core.toml --only $@

# The layout pictures of the datasheet (committed): make layout-png after a change of layout/core.tcl
.PHONY: layout-png
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/layout/wur_det.gds \
	  -rd png=doc/layout_det.png -rd px=1200 -r layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/layout/wur_amp.gds \
	  -rd png=doc/layout_amp.png -rd px=900 -r layout/plot.py

# ---- outside CI: each block's shortest bench at the specification's crossings ---------------------
# crossings/wur_crossings.toml is signoff/wur.toml with the crossings as corners of their own (slow and
# cold with typical passives; fast and hot at 1.08 V; passives against transistors both ways): `signoff
# sim` runs amp_loop, step, start and pd there on the extracted core, CROSSINGS_J runs at a time; each
# run's log and the figures (spec/table.md, spec/values.csv) in build/crossings (doc/crossings.md).
CROSSINGS := ss_cold_typ,ff_hot_low,ss_pass_bcs,ff_pass_wcs
CROSSINGS_BENCHES ?= amp_loop step start pd
CROSSINGS_J ?= 2
.PHONY: crossings
crossings: netlist rtl venv layout extract
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim crossings/wur_crossings.toml $(CROSSINGS_BENCHES) \
	  --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_J) --out build/crossings
