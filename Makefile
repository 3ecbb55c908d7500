# figslope
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/figslope.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim typ corners mc test layout model dnl datasheet clean

all: cosim

-include logic.mk

# WHOLE CIRCUIT
typ: cosim
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

corners: cosim
	$(SIGNOFF) sim $(CONFIG) convert
	$(SIGNOFF) sim $(CONFIG) wake

mc: cosim
	$(SIGNOFF) sim $(CONFIG) mismatch

# CI
# Every configuration is run whole; OPEN passes, because all that fails is in signoff/pending.
test: cosim
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# NOT BUILT YET
layout model dnl datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
