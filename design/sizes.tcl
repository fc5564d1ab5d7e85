# ------------------------------------------------------------------------
# sizes.tcl   Device sizes of the converter
# ------------------------------------------------------------------------

# Written by sizing/loss.tcl (candidate light/2000/f3.0), do not edit.
# W is the total width in um, nf the number of fingers, rows the number
# of finger rows in the layout.

set sizes {
    mp    {device pfet_01v8_lvt  w 2000   l 0.35  nf 250  rows 10}
    mn    {device nfet_01v8_lvt  w 400    l 0.15  nf 80   rows 2}
    vpp   {device pfet_01v8_lvt  w 504    l 0.35  nf 63   rows 3}
    vpn   {device nfet_01v8_lvt  w 250    l 0.15  nf 50   rows 2}
    m1    {device pfet_01v8_lvt  w 104    l 0.35  nf 13   rows 1}
    m2    {device nfet_01v8_lvt  w 80     l 0.15  nf 16   rows 1}
    cclkn {device nfet_01v8_lvt  w 2400   l 0.15  nf 480  rows 12}
    cclkp {device pfet_01v8      w 2400   l 0.15  nf 480  rows 20}
    cf    {device pfet_01v8      w 17875  l 4     nf 3575 rows 143}
    chain {stages 6 fanout 2.269 first_wn 1.256 ratio 3.5 wn {1.26 2.85 6.47 14.67 33.29 75.54} wp {4.40 9.97 22.63 51.35 116.52 264.38} nfn {1 1 2 3 7 16} nfp {1 2 3 7 15 34}}
    ref   {wn 160 wp 2095 nfn 32 nfp 419 chain {stages 5 fanout 2.917 first_wn 1.256 ratio 3.5 wn {1.26 3.66 10.69 31.17 90.92} wp {4.40 12.83 37.41 109.11 318.22} nfn {1 1 3 7 19} nfp {1 2 5 14 40}}}
    pwm_rref       {device res_generic_nd w 0.42  l 90}
    pwm_mirror     {device nfet_03v3_nvt  w 4.2   l 0.55}
    pwm_cbias      {device nfet_01v8      w 4     l 4}
    pwm_drvn       {device nfet_01v8_lvt  w 1.68  l 0.15}
    pwm_drvp       {device pfet_01v8_lvt  w 4     l 0.35}
    pwm_pullup     {device pfet_01v8_lvt  w 8     l 0.35}
    pwm_detn       {device nfet_01v8_lvt  w 1.68  l 0.15}
    pwm_switch     {device nfet_01v8_lvt  w 4     l 0.15}
    pwm_cramp      {device nfet_01v8      w 0.5   l 0.5}
    pwm_keep       {device nfet_01v8_lvt  w 1     l 0.15}
    pwm_stretch_a  {device nfet_03v3_nvt  w 5.2   l 0.55}
    pwm_stretch_b  {device nfet_03v3_nvt  w 4.2   l 0.55}
    pwm_ramp       {device nfet_01v8_lvt  w 4     l 0.5}
    pwm_pdiode     {device pfet_01v8_lvt  w 4     l 1}
    pwm_hold_a     {device pfet_01v8_lvt  w 24    l 1}
    pwm_hold_b     {device pfet_01v8_lvt  w 2     l 1}
    pwm_ndiode     {device nfet_01v8_lvt  w 2     l 0.5}
    pwm_cgate      {device nfet_01v8      w 2     l 2}
    pwm_rp         {device res_high_po    w 0.35  l 1.5}
    pwm_vp         {device pfet_01v8_lvt  w 8     l 1}
    pwm_vn         {device nfet_01v8_lvt  w 1     l 0.5}
    pwm_rn         {device res_xhigh_po   w 0.35  l 16}
    pwm_nandn      {device nfet_01v8_lvt  w 1.68  l 0.15}
    pwm_nandp      {device pfet_01v8_lvt  w 2     l 0.35}
}

# Size lookup
proc size {device key} {
    return [dict get $::sizes $device $key]
}

# Width or fingers of one stage of the chain or of the reference
# buffer's chain, counted from 1 at the input
proc stage_size {group index key} {
    set chain [dict get $::sizes $group]
    if {$group eq "ref"} {
        set chain [dict get $chain chain]
    }
    return [lindex [dict get $chain $key] [expr {$index - 1}]]
}

# Width and junction figures of one finger, for schematics that draw each
# finger as a device of its own. The model's body resistors are not scaled
# by nf, so one wide instance would put 50 ohm in series with every body
# current. The junctions are those of the whole device with shared
# diffusions, split evenly over the fingers.
proc finger {width fingers key} {
    set unit [expr {double($width) / $fingers}]
    set drains  [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    switch -- $key {
        w  {set value $unit}
        ad {set value [expr {$drains * $unit * 0.29 / $fingers}]}
        as {set value [expr {$sources * $unit * 0.29 / $fingers}]}
        pd {set value [expr {2.0 * $drains * ($unit + 0.29) / $fingers}]}
        ps {set value [expr {2.0 * $sources * ($unit + 0.29) / $fingers}]}
        default {error "unknown finger figure $key"}
    }
    return [format %.4f $value]
}
