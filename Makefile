# ------------------------------------------------------------------------------
# Makefile    build, benches and tests of the zebsi converter
# ------------------------------------------------------------------------------

CONFIG  := signoff/zebsi.toml
CORNER  ?= tt
BENCHES := supply memcell doubling comparator memloop dump

.PHONY: all convert test ci signoff input-return $(BENCHES)

all: rtl

include mk/sequencer.mk

# ==============================================================================
# Benches at one corner
# ==============================================================================
# signoff sim runs the bench at both ranges, because every row sets hirange
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

convert: rtl
	signoff sim $(CONFIG) convert --corner tt

# ==============================================================================
# Tests and sign-off
# ==============================================================================
test: rtl test-sequencer test-cosim-smoke test-tolerance

test-tolerance: rtl
	tests/cases/run_tolerance.sh

signoff: rtl
	signoff run $(CONFIG)

# ==============================================================================
# Runs kept outside CI
# ==============================================================================
# The input source's 20 Mohm returned to ground and to the input node's own
# voltage, low range, at tt and ff_hot
input-return: rtl
	signoff sim $(CONFIG) convert --corner tt,ff_hot --at hirange=0 --at inputs=0 --at vreturn=0,0.76 -j 2 --out build/input-return
