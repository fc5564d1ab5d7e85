# ------------------------------------------------------------------------
# sizes.tcl   Device sizes of the converter (first cut)
# ------------------------------------------------------------------------

# First cut from hand estimates, kept until sizing/loss.tcl writes this
# file. W is the total width in um, nf the number of fingers, rows the
# number of finger rows in the layout.

set sizes {
    mp    {device pfet_01v8_lvt  w 1600  l 0.35  nf 200  rows 8}
    mn    {device nfet_01v8_lvt  w 400   l 0.15  nf 80   rows 2}
    vpp   {device pfet_01v8_lvt  w 400   l 0.35  nf 50   rows 2}
    vpn   {device nfet_01v8_lvt  w 200   l 0.15  nf 40   rows 1}
    m1    {device pfet_01v8      w 40    l 0.15  nf 8    rows 1}
    m2    {device nfet_01v8_lvt  w 80    l 0.15  nf 16   rows 1}
}

# Size lookup
proc size {device key} {
    return [dict get $::sizes $device $key]
}
