# ------------------------------------------------------------------------
# Makefile   Build, test and sign-off of ovata-tiles
# ------------------------------------------------------------------------

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must point at the folder that holds sky130A)
endif

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := switch_core
CONFIG  := signoff/buck.toml

.PHONY: all build layout test signoff study characterise state stage-tables clean
all: signoff

include mk/netlist.mk
include mk/sizing.mk

# ------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------

LAYOUT_DEPS := $(wildcard layout/lib/*.tcl layout/primitives/*.tcl) design/sizes.tcl

layout: $(CELLS:%=build/gds/%.gds)

# Magic carries on after a script error, so the GDS is removed first and
# its absence afterwards is the failure.
build/gds/%.gds: layout/cells/%.tcl $(LAYOUT_DEPS)
	@mkdir -p build/log build/gds
	@rm -f $@
	$(MAGIC) $< </dev/null >build/log/$*.layout.txt 2>&1 || true
	@test -s $@ || { tail -20 build/log/$*.layout.txt; echo "layout of $* failed"; exit 1; }

# ------------------------------------------------------------------------
# Build, tests and sign-off
# ------------------------------------------------------------------------

build: netlist layout gmid

test: build
	tclsh tests/run.tcl

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
