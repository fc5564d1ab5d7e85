# ------------------------------------------------------------------------
# inputs.tcl   Choices that the loss sizing starts from
# ------------------------------------------------------------------------

# Operating point and the rows that the sweep holds
set study {
    vout        0.6
    loads       {0.01 0.02 0.03}
    row6_load   0.02
    limits      signoff/buck.limits.toml
}

# Candidates: Mp widths in um, and the Vp inverter and M2 scaled to Mp
set candidates {
    mp_widths   {1200 1600 2000 2400 3200}
    drivers {
        light   {vpp 0.25   vpn 0.125}
        strong  {vpp 0.625  vpn 0.156}
    }
}

# Fixed devices. M1 is the one that holds row 3 at the fast corners and
# 10 mA in the transient runs of the sizing report, section 4.
set fixed_sizes {
    mn  {device nfet_01v8_lvt  w 400  l 0.15}
    m2  {device nfet_01v8_lvt  w 80   l 0.15}
    m1  {device pfet_01v8      w 40   l 0.15}
}

# Taper chain rule: fanout at most 3 and an even number of stages, from
# the 10 fF that the PWM output may drive. The P:N ratio of 3.5 is the
# ratio of the saturation currents at tt.
set chain_rule {
    fanout_max  3.0
    ratio       3.5
    input       10e-15
}

# Reference clock buffer: the least output stage with both 10-90 % edges
# on Cclk within 100 ps at tt, from the transient search of the sizing
# report, section 5.
set reference {
    wn     450
    wp     2032
    chain  {stages 8 fanout 2.19 first_wn 0.84 ratio 4.5}
}

# Fingers: finger width and fingers a row in the layout. A row of p
# fingers stays within reach of the n-tap ring (LU.3).
set fingering {
    pfet_01v8_lvt  {finger 8  per_row 25}
    pfet_01v8      {finger 5  per_row 25}
    nfet_01v8_lvt  {finger 5  per_row 40}
}
