# ------------------------------------------------------------------------
# xschemrc   Project setup for the xschem schematics
# ------------------------------------------------------------------------

# Kit setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Project cells
set project_schem_dir [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_schem_dir

# Device sizes for the tcleval() attributes
source [file join $project_schem_dir .. design sizes.tcl]

# LVS netlisting
# Netlists are written for netgen LVS, with the top level as a .subckt and
# the devices in their lvs_format. A testbench must set lvs_netlist 0.
set lvs_netlist 1
