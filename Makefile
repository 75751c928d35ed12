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
WAKEUP  := build/signoff/blaps.sim.wakeup/spec/wakeup/typ
COMMIT  := $(or $(shell git describe --always --dirty 2>/dev/null),unknown commit)
CORNER  := typ (tt, 1.2 V, 27 C), core extracted, commit $(COMMIT)

PACKAGES := build/packages.stamp
SAMPLES ?= 40

export OPENBLAS_NUM_THREADS := 1

.DEFAULT_GOAL := all
.PHONY: all packages sweep plots datasheet-figures table phase-lut sequencer-pd layout folded layout-cells layout-figure test pytest signoff pending crossings mismatch-shares mismatch-yield model-band model-compression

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

# The band's rows miss at typical, which makes the sim exit 1 with every
# Touchstone file written. A failed run leaves none, since sign-off empties the
# run folder first.
sweep: $(PACKAGES) $(FOLDED)
	$(SIGNOFF) sim $(CONFIG) states --corner typ --samples 0 || test -s $(SWEEP)/bwd_63.s2p

plots: sweep $(PACKAGES)
	$(PYTHON) bench/plots.py states $(SWEEP) doc/figures --label "states bench at $(CORNER)"

# The wake-up plot reads the waveforms that bench/wakeup.cir writes with wrdata
datasheet-figures: plots sequencer
	$(SIGNOFF) sim $(CONFIG) wakeup --corner typ
	$(PYTHON) bench/plots.py wakeup $(WAKEUP)/wakeup_waveforms.txt doc/figures --label "wakeup bench at $(CORNER)"

# Rewrites blaps/code_table.csv and .spice at typical, scored on the typical
# and the slow and cold cascades, then the sequencer's look-up table. The
# bench exits non-zero and leaves both files as they were when a run fails or
# a circuit changes.
SLOW_CASCADE := build/table/slow_cold.npy

table: $(PACKAGES) $(FOLDED)
	$(SIGNOFF) sim $(CONFIG) table --corner slow_cold
	@mkdir -p $(dir $(SLOW_CASCADE))
	cp build/signoff/blaps.sim.table/spec/table/slow_cold/combinations.npy $(SLOW_CASCADE)
	cp build/signoff/blaps.sim.table/spec/table/slow_cold/combinations.digest $(SLOW_CASCADE:.npy=.digest)
	BLAPS_SLOW_COMBINATIONS=$(abspath $(SLOW_CASCADE)) BLAPS_WRITE_TABLE=1 $(SIGNOFF) sim $(CONFIG) table --corner typ
	$(PYTHON) -m blaps.lut

# ------------------------------------------------------------------------------
# Sequencer files generated from the table and the flow
# ------------------------------------------------------------------------------

# rtl/phase_lut.sv from blaps/code_table.csv. A new look-up table also makes
# bench/sequencer_pd.spice stale, so `make sequencer-pd` follows its commit.
phase-lut: $(PACKAGES)
	$(PYTHON) -m blaps.lut

# bench/sequencer_pd.spice from a flow run in build/flow. The script refuses
# to run while rtl/ or flow/ hold uncommitted changes, so that the include
# names the commit it came from.
sequencer-pd:
	$(PYTHON) flow/run.py --include bench/sequencer_pd.spice

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------

KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

layout: $(LAYOUT)

$(LAYOUT): layout/core.py
	$(KLAYOUT_RUN) layout/core.py -rd cells=core -rd out=build/layout

# The channel simulates the project's own extraction: sign-off's Magic netlist
# of the core with each device's fingers folded into one instance, except the
# top-gate replicas, which keep one device a finger.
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

# A full run is 40 samples a group; SAMPLES=7 gives a shorter one, and
# SHARE_GROUPS=top_replicas_threshold,top_replicas_length runs those groups
# alone and keeps the other rows of doc/mismatch_shares.md
SHARE_GROUPS ?=

mismatch-shares: $(FOLDED)
	$(PYTHON) bench/mismatch_shares.py --signoff $(SIGNOFF) --samples $(SAMPLES) -j $(JOBS) $(if $(SHARE_GROUPS),--only $(SHARE_GROUPS))

# The phase row's samples at slow and cold on three seed bases, base 0 being
# CI's own draw: doc/mismatch_yield.md
SEED_BASES ?= 0,1,2

mismatch-yield: $(FOLDED)
	$(PYTHON) bench/mismatch_yield.py --signoff $(SIGNOFF) --samples $(SAMPLES) --bases $(SEED_BASES) -j $(JOBS)

# Block model over the band at every corner: doc/model_band.md and its plot
model-band: $(FOLDED)
	$(PYTHON) bench/model_records.py band --signoff $(SIGNOFF) -j $(JOBS)

# Section transients and the states' compression points at every corner:
# doc/model_compression.md (about 40 minutes with three cores)
model-compression: $(FOLDED)
	$(PYTHON) bench/model_records.py compression --signoff $(SIGNOFF) -j $(JOBS)
