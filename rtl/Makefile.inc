# =============================================================================
# Makefile.inc      sequencer build, synthesis check and d_cosim run
# =============================================================================

# The including Makefile keeps its own default goal
sequencer_saved_goal := $(.DEFAULT_GOAL)

# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

# The kit is named here and not taken from PDK, which the shell may set to
# another kit.
PDK_ROOT ?= /opt/pdk
SEQUENCER_KIT       := $(PDK_ROOT)/ihp-sg13g2
SEQUENCER_KIT_CELLS := $(SEQUENCER_KIT)/libs.ref/sg13g2_stdcell
SEQUENCER_KIT_INIT  := $(SEQUENCER_KIT)/libs.tech/ngspice/.spiceinit
SEQUENCER_LIBERTY   := $(SEQUENCER_KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_UDP       := $(SEQUENCER_KIT_CELLS)/verilog/sg13g2_udp.v
SEQUENCER_GATE      := build/rtl/sg13g2_lgcp_1.v
SEQUENCER_VVP       := build/rtl/sequencer.vvp
SEQUENCER_RUN       := build/cosim
SEQUENCER_SOURCES   := rtl/sequencer.sv rtl/phase_lut.sv

IVERILOG ?= iverilog
YOSYS    ?= yosys
NGSPICE  ?= ngspice

.PHONY: sequencer sequencer-synth sequencer-smoke

# -----------------------------------------------------------------------------
# Icarus image for d_cosim
# -----------------------------------------------------------------------------

sequencer: $(SEQUENCER_VVP)

# Only the clock-gate cell is taken from the kit's model file, because the
# rest of that file makes Icarus print a warning for every edge-sensitive path.
$(SEQUENCER_GATE): $(SEQUENCER_KIT_CELLS)/verilog/sg13g2_stdcell.v
	@mkdir -p $(@D)
	awk 'BEGIN { print "`timescale 1ns/10ps" } \
	     /^module sg13g2_lgcp_1 / { keep = 1 } \
	     keep { print } \
	     keep && /^endmodule/ { exit }' $< > $@.tmp
	grep -q '^endmodule' $@.tmp
	mv $@.tmp $@

$(SEQUENCER_VVP): $(SEQUENCER_SOURCES) $(SEQUENCER_GATE) $(SEQUENCER_UDP)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer -o $@ $^

# -----------------------------------------------------------------------------
# Synthesis check
# -----------------------------------------------------------------------------

sequencer-synth: $(SEQUENCER_SOURCES)
	@mkdir -p build/rtl
	$(YOSYS) -q -l build/rtl/sequencer_synth.log \
	    -p "read_liberty -lib $(SEQUENCER_LIBERTY); read_slang $^; synth -top sequencer; check -assert; stat"

# -----------------------------------------------------------------------------
# Smoke run in ngspice
# -----------------------------------------------------------------------------

sequencer-smoke: $(SEQUENCER_VVP) bench/cosim/sequencer_smoke.cir
	@mkdir -p $(SEQUENCER_RUN)
	cp $(SEQUENCER_KIT_INIT) $(SEQUENCER_RUN)/.spiceinit
	echo 'set num_threads=1' >> $(SEQUENCER_RUN)/.spiceinit
	cd $(SEQUENCER_RUN) && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 $(NGSPICE) -b ../../bench/cosim/sequencer_smoke.cir > sequencer_smoke.log 2>&1 \
	    || { tail -n 20 sequencer_smoke.log; exit 1; }
	grep -E '^[a-z_]+ += ' $(SEQUENCER_RUN)/sequencer_smoke.log
	! grep -E '^[a-z_]+ += +failed' $(SEQUENCER_RUN)/sequencer_smoke.log
	grep -qE '^smoke_ok += +1\.0' $(SEQUENCER_RUN)/sequencer_smoke.log

.DEFAULT_GOAL := $(sequencer_saved_goal)
