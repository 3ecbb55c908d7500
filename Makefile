# figslope
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/figslope.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim typ corners mc test draw layout model dnl datasheet clean
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_SOURCES := layout/core.tcl spice/core.spice spice/sources.spice spice/caparray.spice spice/resetsw.spice spice/comparator.spice

all: cosim

-include logic.mk

# WHOLE CIRCUIT
typ: cosim draw
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

corners: cosim draw
	$(SIGNOFF) sim $(CONFIG) convert
	$(SIGNOFF) sim $(CONFIG) wake

mc: cosim draw
	$(SIGNOFF) sim $(CONFIG) mismatch

# LAYOUT
# The core is drawn by layout/core.tcl; signoff/core.toml checks it (DRC, LVS, extraction) and runs
# its bench on the extraction, which the whole-circuit benches of signoff/figslope.toml simulate too.
draw: build/layout/core.gds

build/layout/core.gds: $(CORE_SOURCES)
	@rm -rf build/layout
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/layout/draw.log 2>&1
	@grep -q '^core:' build/layout/draw.log && test -f $@ || { tail -n 20 build/layout/draw.log; echo "draw: $@ was not drawn" >&2; exit 1; }

layout: draw
	$(SIGNOFF) run signoff/core.toml

# CI
# Every configuration is run whole; OPEN passes, because all that fails is in signoff/pending.
test: cosim draw
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# NOT BUILT YET
model dnl datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
