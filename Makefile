# ==============================================================================
# Makefile              BLAPS channel: sweep, plots and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIG  := signoff/blaps.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SWEEP   := build/signoff/blaps.sim.states/spec/states/typ
LAYOUT  := build/layout/core.gds
FOLDED  := build/layout/core.folded.spice

PACKAGES := build/packages.stamp
SAMPLES ?= 40

export OPENBLAS_NUM_THREADS := 1

.DEFAULT_GOAL := all
.PHONY: all packages sweep plots table layout folded layout-cells layout-figure test pytest signoff pending crossings mismatch-shares model-band model-compression

include rtl/Makefile.inc

# ------------------------------------------------------------------------------
# Typical sweep and its plots
# ------------------------------------------------------------------------------

all: plots

# Python packages, installed once per checkout
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

sweep: $(PACKAGES) $(FOLDED)
	$(SIGNOFF) sim $(CONFIG) states --corner typ --samples 0

plots: sweep $(PACKAGES)
	$(PYTHON) bench/plots.py $(SWEEP) doc/figures

# Rewrites blaps/code_table.csv and .spice at typical, scored on the typical
# and the slow and cold cascades. The bench exits non-zero and leaves both
# files as they were when a run fails or a circuit changes.
SLOW_CASCADE := build/table/slow_cold.npy

table: $(PACKAGES) $(FOLDED)
	$(SIGNOFF) sim $(CONFIG) table --corner slow_cold
	@mkdir -p $(dir $(SLOW_CASCADE))
	cp build/signoff/blaps.sim.table/spec/table/slow_cold/combinations.npy $(SLOW_CASCADE)
	cp build/signoff/blaps.sim.table/spec/table/slow_cold/combinations.digest $(SLOW_CASCADE:.npy=.digest)
	BLAPS_SLOW_COMBINATIONS=$(abspath $(SLOW_CASCADE)) BLAPS_WRITE_TABLE=1 $(SIGNOFF) sim $(CONFIG) table --corner typ

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------

KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

layout: $(LAYOUT)

$(LAYOUT): layout/core.py
	$(KLAYOUT_RUN) layout/core.py -rd cells=core -rd out=build/layout

# The channel simulates the project's own extraction: sign-off's Magic netlist
# of the core with each device's fingers folded into one instance.
folded: $(FOLDED)

$(FOLDED): $(LAYOUT) layout/fold.py circuit/core.spice signoff/core.toml
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/fold.py build/extracted/core.spice circuit/core.spice core $@

# Subcells and the isolated p-well test cell, for layout/cells.toml
layout-cells: layout/core.py
	$(KLAYOUT_RUN) layout/core.py -rd cells=core_pair,core_dac,iso_nmos -rd out=build/layout

layout-figure: $(LAYOUT) layout/picture.py
	$(KLAYOUT_RUN) layout/picture.py -rd gds=$(LAYOUT) -rd png=doc/figures/core_layout.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# The open items are printed whatever the verdicts, then a failing run fails the target.
test: pytest sequencer layout folded
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: sequencer layout folded
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# JOBS ngspice runs go at once
JOBS ?= 8

crossings: $(FOLDED)
	$(PYTHON) bench/crossings.py --signoff $(SIGNOFF) -j $(JOBS)

# A full run is 40 samples a group; SAMPLES=7 gives a shorter one
mismatch-shares: $(FOLDED)
	$(PYTHON) bench/mismatch_shares.py --signoff $(SIGNOFF) --samples $(SAMPLES) -j $(JOBS)

# Block model over the band at every corner: doc/model_band.md and its plot
model-band: $(FOLDED)
	$(PYTHON) bench/model_records.py band --signoff $(SIGNOFF) -j $(JOBS)

# Section transients and the states' compression points at every corner:
# doc/model_compression.md (about 40 minutes with three cores)
model-compression: $(FOLDED)
	$(PYTHON) bench/model_records.py compression --signoff $(SIGNOFF) -j $(JOBS)
