# -----------------------------------------------------------------------------
# sequencer.mk    sequencer build and test targets
# -----------------------------------------------------------------------------

SEQUENCER_SOURCES := rtl/zebsi_cosim.sv rtl/zebsi_sequencer.sv

.PHONY: rtl test-sequencer test-cosim-smoke

rtl: build/rtl/zebsi_cosim.vvp

build/rtl/zebsi_cosim.vvp: $(SEQUENCER_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/zebsi_cosim.vvp $(SEQUENCER_SOURCES)

test-sequencer:
	tests/sequencer/run.sh --require-pass

test-cosim-smoke:
	tests/cases/run_cosim_smoke.sh
