# ==============================================================================
# Makefile              BLAPS channel: sweep, plots and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/blaps.toml
SWEEP   := build/signoff/blaps.sim.states/spec/states/typ
SAMPLES ?= 40

export OPENBLAS_NUM_THREADS := 1

.DEFAULT_GOAL := all
.PHONY: all sweep plots table test pytest signoff pending crossings mismatch-shares

include rtl/Makefile.inc

# ------------------------------------------------------------------------------
# Typical sweep and its plots
# ------------------------------------------------------------------------------

all: plots

sweep:
	$(SIGNOFF) sim $(CONFIG) states --corner typ --samples 0

plots: sweep
	$(PYTHON) bench/plots.py $(SWEEP) doc/figures

# Rewrites blaps/code_table.csv from typical path responses.
table:
	BLAPS_WRITE_TABLE=1 $(SIGNOFF) sim $(CONFIG) table --corner typ

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# The open items are printed whatever the verdict, then signoff's exit code is kept.
test: pytest sequencer
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

crossings:
	$(PYTHON) bench/crossings.py --signoff $(SIGNOFF)

# A full run is 40 samples a group; SAMPLES=8 gives a shorter one.
mismatch-shares:
	$(PYTHON) bench/mismatch_shares.py --signoff $(SIGNOFF) --samples $(SAMPLES)
