# ------------------------------------------------------------------------
# sizes.tcl   Device sizes of the converter
# ------------------------------------------------------------------------

# Written by sizing/loss.tcl (candidate light/2400), do not edit. W is the
# total width in um, nf the number of fingers, rows the number of finger
# rows in the layout.

set sizes {
    mp    {device pfet_01v8_lvt  w 2400   l 0.35  nf 300  rows 12}
    mn    {device nfet_01v8_lvt  w 400    l 0.15  nf 80   rows 2}
    vpp   {device pfet_01v8_lvt  w 600    l 0.35  nf 75   rows 3}
    vpn   {device nfet_01v8_lvt  w 300    l 0.15  nf 60   rows 2}
    m1    {device pfet_01v8      w 40     l 0.15  nf 8    rows 1}
    m2    {device nfet_01v8_lvt  w 80     l 0.15  nf 16   rows 1}
    chain {stages 6 fanout 2.333 first_wn 1.256 ratio 3.5}
    ref   {wn 450 wp 2032 chain {stages 8 fanout 2.19 first_wn 0.84 ratio 4.5}}
}

# Size lookup
proc size {device key} {
    return [dict get $::sizes $device $key]
}
