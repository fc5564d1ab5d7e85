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

# Capacitor arrays. Cclk takes equal widths of nfet_01v8_lvt and pfet_01v8
# at the shortest length, as clock pins do, sized from the gate charge
# per width at tt. Cf is pfet_01v8 in accumulation; its width gives 500 pF
# at 0.45 V and tt with 3 % to spare, from 7.28 fF/um2 in a trial of the
# capacitance bench (doc/cells.rst).
set arrays {
    cclk  {charge 6.0e-12  n nfet_01v8_lvt  p pfet_01v8  l 0.15}
    cf    {device pfet_01v8  w 17850  l 4}
}

# Taper chain rule: fanout at most 2 and an even number of stages, from
# the 10 fF that the PWM output may drive. The P:N ratio of 3.5 is the
# ratio of the saturation currents at tt. A fanout of 2 carries a 20 ps to
# 30 ps shorter off pulse than 3 at every corner in the chain bench
# (doc/cells.rst, section 3).
set chain_rule {
    fanout_max  2.0
    ratio       3.5
    input       10e-15
}

# Reference clock buffer with both 10-90 % edges on its own Cclk array
# within 100 ps at tt. The transient search of the sizing report (section
# 5) found 350 um, which gave a 101 ps rise on the reference bench, so the
# next width is taken. Its chain follows the chain rule.
set reference {
    wn     400
    ratio  4.5
}

# Fingers: finger width and fingers a row in the layout. A row of p
# fingers stays within reach of the n-tap ring (LU.3).
set fingering {
    pfet_01v8_lvt  {finger 8  per_row 25}
    pfet_01v8      {finger 5  per_row 25}
    nfet_01v8_lvt  {finger 5  per_row 40}
}
