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
    pwm_clkn       {device nfet_01v8_lvt  w 2     l 0.15}
    pwm_clkp       {device pfet_01v8_lvt  w 4     l 0.35}
    pwm_ckn        {device nfet_01v8_lvt  w 3     l 0.15}
    pwm_ckp        {device pfet_01v8_lvt  w 6     l 0.35}
    pwm_bufp       {device pfet_01v8_lvt  w 2     l 0.35}
    pwm_upswitch   {device pfet_01v8_lvt  w 2     l 0.35}
    pwm_upsource   {device pfet_01v8_lvt  w 5.3   l 1}
    pwm_dnswitch   {device nfet_01v8_lvt  w 1     l 0.15}
    pwm_dnsource   {device nfet_01v8_lvt  w 2     l 1}
    pwm_rpump      {device res_high_po    w 0.35  l 60}
    pwm_ndiode     {device nfet_01v8_lvt  w 2     l 1}
    pwm_pdiode     {device pfet_01v8_lvt  w 2     l 1}
    pwm_vbcap      {device cap_mim_m3_1   w 8.5   l 8.5}
    pwm_biascap    {device cap_mim_m3_1   w 3     l 3}
    pwm_sreset     {device nfet_01v8_lvt  w 4     l 0.15}
    pwm_ssource    {device pfet_01v8_lvt  w 8.5   l 0.5}
    pwm_scap       {device cap_mim_m3_1   w 2.84  l 2.84}
    pwm_sdetn      {device nfet_01v8_lvt  w 3.1   l 0.15}
    pwm_sdetp      {device pfet_01v8_lvt  w 4.6   l 0.35}
    pwm_wbn        {device nfet_01v8_lvt  w 3     l 0.15}
    pwm_wbp        {device pfet_01v8_lvt  w 4.6   l 0.35}
    pwm_wbq        {device pfet_01v8      w 3     l 0.15}
    pwm_ynode      {device nfet_01v8_lvt  w 3     l 0.15}
    pwm_ypull      {device pfet_01v8_lvt  w 7.5   l 0.5}
    pwm_acap       {device cap_mim_m3_1   w 1.2   l 1.2}
    pwm_aoutn      {device nfet_01v8_lvt  w 1.4   l 0.15}
    pwm_detn       {device nfet_01v8_lvt  w 1.5   l 0.15}
    pwm_detp       {device pfet_01v8_lvt  w 1.5   l 0.35}
    pwm_liftn      {device nfet_01v8_lvt  w 0.8   l 0.15}
    pwm_liftp      {device pfet_01v8_lvt  w 4     l 0.35}
    pwm_tgdn       {device nfet_01v8_lvt  w 1.9   l 0.15}
    pwm_bfall      {device nfet_01v8_lvt  w 0.42  l 0.25}
    pwm_bnode      {device nfet_01v8_lvt  w 3     l 0.15}
    pwm_bsource    {device pfet_01v8_lvt  w 2.9   l 0.5}
    pwm_bcap       {device cap_mim_m3_1   w 1.25  l 1.25}
    pwm_icap       {device cap_mim_m3_1   w 3.2   l 3.2}
    pwm_tgn        {device nfet_01v8_lvt  w 1.9   l 0.15}
    pwm_tgp        {device pfet_01v8_lvt  w 8.7   l 0.35}
    pwm_lift       {device pfet_01v8_lvt  w 3     l 0.35}
    pwm_holdn      {device nfet_01v8_lvt  w 20    l 6}
    pwm_holdp      {device pfet_01v8_lvt  w 20    l 6}
    pwm_nandn      {device nfet_01v8_lvt  w 2     l 0.15}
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
