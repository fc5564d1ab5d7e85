# ------------------------------------------------------------------------
# netlist.mk   Make rules for the xschem netlists
# ------------------------------------------------------------------------

NETLIST_DIR   := build/netlist
NETLIST_CELLS := switch_core cclk_array cf_array taper_chain ref_clock
NETLISTS      := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)
NETLIST_DEPS  := scripts/netlist.sh schem/xschemrc design/sizes.tcl $(wildcard schem/*.sym)

.PHONY: netlist
netlist: $(NETLISTS)

$(NETLISTS): $(NETLIST_DIR)/%.spice: schem/%.sch $(NETLIST_DEPS)
	bash scripts/netlist.sh $*
