# ------------------------------------------------------------------------
# netlist.mk   Make rules for the xschem netlists
# ------------------------------------------------------------------------

NETLIST_DIR   := build/netlist
NETLIST_CELLS := switch_core cclk_array cf_array taper_chain ref_clock buck_stage pwm buck
NETLISTS      := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)
# xschem writes each subcell's .subckt into the netlist of every cell
# that uses it, so a netlist depends on every schematic.
NETLIST_DEPS  := scripts/netlist.sh schem/xschemrc design/sizes.tcl $(wildcard schem/*.sym schem/*.sch)

.PHONY: netlist
netlist: $(NETLISTS)

$(NETLISTS): $(NETLIST_DIR)/%.spice: schem/%.sch $(NETLIST_DEPS)
	bash scripts/netlist.sh $*
