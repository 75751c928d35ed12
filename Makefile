# ==============================================================================
# Makefile              BLAPS channel: sweep, plots and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/blaps.toml
SWEEP   := build/signoff/blaps.sim.states/spec/states/typ

export OPENBLAS_NUM_THREADS := 1

.DEFAULT_GOAL := all
.PHONY: all sweep plots table test pytest signoff pending

include rtl/Makefile.inc

# ------------------------------------------------------------------------------
# Typical sweep and its plots
# ------------------------------------------------------------------------------

all: plots

sweep:
	$(SIGNOFF) sim $(CONFIG) states --corner typ --samples 0

plots: sweep
	$(PYTHON) bench/plots.py $(SWEEP) doc/figures

# Rewrites blaps/code_table.csv and .spice at typical. The bench exits non-zero
# and leaves both files as they were when a run fails or a circuit changes.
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
