#!/bin/sh
# ------------------------------------------------------------------------
# xschem_stub.sh   Stand-in xschem that writes a canned netlist
# ------------------------------------------------------------------------

# Arguments
dir=
name=
while [ $# -gt 0 ]; do
    case $1 in
        -o|-N)
            if [ $# -lt 2 ]; then
                echo "xschem stub: $1 needs a value" >&2
                exit 2
            fi
            if [ "$1" = -o ]; then dir=$2; else name=$2; fi
            shift
            ;;
    esac
    shift
done

# Canned netlist
if [ -z "$dir" ] || [ -z "$name" ]; then
    echo "xschem stub: -o DIR and -N NAME are required" >&2
    exit 2
fi
if [ ! -f "${STUB_NETLIST:-}" ]; then
    echo "xschem stub: STUB_NETLIST names no file: ${STUB_NETLIST:-}" >&2
    exit 2
fi
cp "$STUB_NETLIST" "$dir/$name" || exit 2
echo "xschem stub: copied $STUB_NETLIST to $dir/$name"
