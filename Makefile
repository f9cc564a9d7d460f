# ------------------------------------------------------------------------------
# Makefile    build, benches and tests of the zebsi converter
# ------------------------------------------------------------------------------

CONFIG  := signoff/zebsi.toml
CORNER  ?= tt
BENCHES := supply memcell doubling comparator memloop dump headroom currents subtractor settling

.PHONY: all convert test test-model ci signoff layout layout-png extract flow plots input-return crossings skew dummy noise ncmp-margin $(BENCHES)

all: rtl layout extract

include mk/sequencer.mk

# ==============================================================================
# Benches at one corner
# ==============================================================================
# signoff sim runs the bench at both ranges, because every row sets hirange
$(BENCHES): rtl layout extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

convert: rtl layout extract
	signoff sim $(CONFIG) convert --corner tt

# ==============================================================================
# Core layout
# ==============================================================================
PYTHON_EXE ?= python3

layout: build/layout/zebsi_core.gds

build/layout/zebsi_core.gds: layout/zebsi_core.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/zebsi_core.py $@

# Netlist of the drawn core for the models configuration
extract: build/extracted/zebsi_core_merged.spice

build/extracted/zebsi_core_merged.spice: build/layout/zebsi_core.gds layout/merge_fingers.py
	signoff extract signoff/zebsi_core.toml zebsi_core
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/zebsi_core.spice $@

layout-png: build/layout/zebsi_core.gds
	$(PYTHON_EXE) layout/zebsi_core_png.py $< doc/zebsi_core_layout.png

# ==============================================================================
# Sequencer flow
# ==============================================================================
# Stock OpenROAD flow on sky130hd in build/flow, slack at slow and fast corners
flow:
	flow/run_flow.sh

# ==============================================================================
# Datasheet curves
# ==============================================================================
# From the run folders of the last `make signoff`, drawn
# with matplotlib from a virtual environment under build/
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plot_datasheet.py build/signoff/zebsi/spec doc

# ==============================================================================
# Tests and sign-off
# ==============================================================================
test: rtl layout extract test-sequencer test-cosim-smoke test-tolerance test-model

test-model:
	python3 -m unittest discover -s tests/model -v

test-tolerance: rtl
	tests/cases/run_tolerance.sh

signoff: rtl layout extract
	signoff run $(CONFIG)
	signoff run signoff/zebsi_core.toml

# ==============================================================================
# Runs kept outside CI
# ==============================================================================
# The input source's 20 Mohm returned to ground and to the input node's own
# voltage, low range, at tt and ff_hot
input-return: rtl layout extract
	signoff sim $(CONFIG) convert --corner tt,ff_hot --at hirange=0 --at inputs=0 --at vreturn=0,0.76 -j 2 --out build/input-return

# Each block's shortest bench at the crossings of tests/crossings
CROSSINGS := ss_cold_low_rc,ff_hot_low_supply,tt_low_supply,ss_hot_high_supply,tt_hot_low_supply
crossings: rtl layout extract
	signoff sim tests/crossings/zebsi_crossings.toml memloop headroom currents dump memcell settling --corner $(CROSSINGS) -j 2 --out build/crossings
	signoff sim tests/crossings/zebsi_crossings.toml comparator subtractor --samples 2 --corner $(CROSSINGS) -j 2 --out build/crossings-samples

# Gate-switch phases 200 ps early and late against the steering phases
skew: rtl layout extract
	signoff sim $(CONFIG) memcell --corner ss_cold,ff_hot --at skew=-2e-10,0,2e-10 -j 4 --out build/skew
	signoff sim $(CONFIG) doubling --corner ss_cold,ff_hot --samples 2 --at skew=-2e-10,0,2e-10 -j 4 --out build/skew-doubling

# Noise held by H (jlegs 2) and by A or B (jlegs 1) at half of FS carried
noise: rtl layout
	signoff sim $(CONFIG) noise --corner tt,ss_cold,ff_hot --at hirange=0,1 --at jlegs=1,2 -j 2 --out build/noise

# Least Vds - Vdsat of the stacks on ncmp at plus and minus FS and 2 FS,
# schematic core, whose devices keep their names
ncmp-margin:
	tests/cases/run_ncmp_margin.sh

# Held-current error of a test copy without the gate-switch dummies
dummy: rtl layout
	tests/cases/run_dummy.sh
