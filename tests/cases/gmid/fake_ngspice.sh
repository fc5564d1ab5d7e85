#!/bin/sh
# ------------------------------------------------------------------------
# fake_ngspice.sh   Stand-in for ngspice in the failure cases
# ------------------------------------------------------------------------

# FAKE_NGSPICE=exit stops with status 1, as ngspice does on a netlist
# error. FAKE_NGSPICE=log prints a control-block error and exits with 0.
case "$FAKE_NGSPICE" in
    exit)
        echo "Error on line 12 :"
        echo "could not find a valid modelname"
        exit 1
        ;;
    log)
        echo "Circuit: * gm/id sweeps of the sizing study"
        echo "Error: no such vector @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]" >&2
        exit 0
        ;;
esac
echo "fake_ngspice.sh: FAKE_NGSPICE must be exit or log" >&2
exit 2
