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

# Candidates: Mp widths in um, the Vp inverter scaled to Mp, and the
# largest fanout of the taper chain
set candidates {
    mp_widths   {1200 1600 2000 2400 3200}
    drivers {
        light   {vpp 0.25   vpn 0.125}
        strong  {vpp 0.625  vpn 0.156}
    }
    fanouts     {2.0 3.0}
}

# M1 options of the row-by-row choice in the stage deck
set m1_options {
    p40        {device pfet_01v8      w 40   l 0.15}
    p100       {device pfet_01v8      w 100  l 0.15}
    lvt40      {device pfet_01v8_lvt  w 40   l 0.35}
    lvt60      {device pfet_01v8_lvt  w 60   l 0.35}
    lvt100     {device pfet_01v8_lvt  w 100  l 0.35}
    lvt60_l50  {device pfet_01v8_lvt  w 60   l 0.5}
}

# Row-by-row choice: the designs that the model ranks best and that hold
# row 6, the most stage runs, and the runs at a time. Seven designs with
# six M1 options take about half the budget at tt.
set row_choice {
    keep     7
    budget   250
    jobs     3
}

# Fixed devices. M1 is the model's own; the stage deck takes its M1 from
# the options above.
set fixed_sizes {
    mn  {device nfet_01v8_lvt  w 400  l 0.15}
    m2  {device nfet_01v8_lvt  w 80   l 0.15}
    m1  {device pfet_01v8      w 40   l 0.15}
}

# PWM generator. The loss model does not size it; these are the sizes
# chosen by the PWM bench's corner sweeps (doc/pwm.rst, section 5). The
# mirror is nfet_03v3_nvt, whose gate sits near 0.1 V, so its current
# follows VDD over the n+ diffusion resistor rather than VDD - Vt.
set pwm_sizes {
    pwm_rref       {device res_generic_nd  w 0.42  l 90}
    pwm_mirror     {device nfet_03v3_nvt   w 4.2   l 0.55}
    pwm_cbias      {device nfet_01v8       w 4     l 4}
    pwm_drvn       {device nfet_01v8_lvt   w 1.68  l 0.15}
    pwm_drvp       {device pfet_01v8_lvt   w 4     l 0.35}
    pwm_pullup     {device pfet_01v8_lvt   w 8     l 0.35}
    pwm_detn       {device nfet_01v8_lvt   w 1.68  l 0.15}
    pwm_switch     {device nfet_01v8_lvt   w 4     l 0.15}
    pwm_cramp      {device nfet_01v8       w 0.5   l 0.5}
    pwm_keep       {device nfet_01v8_lvt   w 1     l 0.15}
    pwm_stretch_a  {device nfet_03v3_nvt   w 5.2   l 0.55}
    pwm_stretch_b  {device nfet_03v3_nvt   w 4.2   l 0.55}
    pwm_ramp       {device nfet_01v8_lvt   w 4     l 0.5}
    pwm_pdiode     {device pfet_01v8_lvt   w 4     l 1}
    pwm_hold_a     {device pfet_01v8_lvt   w 24    l 1}
    pwm_hold_b     {device pfet_01v8_lvt   w 2     l 1}
    pwm_ndiode     {device nfet_01v8_lvt   w 2     l 0.5}
    pwm_cgate      {device nfet_01v8       w 2     l 2}
    pwm_rp         {device res_high_po     w 0.35  l 1.5}
    pwm_vp         {device pfet_01v8_lvt   w 8     l 1}
    pwm_vn         {device nfet_01v8_lvt   w 1     l 0.5}
    pwm_rn         {device res_xhigh_po    w 0.35  l 16}
    pwm_nandn      {device nfet_01v8_lvt   w 1.68  l 0.15}
    pwm_nandp      {device pfet_01v8_lvt   w 2     l 0.35}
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
# the 10 fF that the PWM output may drive. The candidates try other
# largest fanouts. The P:N ratio of 3.5 is the ratio of the saturation
# currents at tt. A fanout of 2 carries a 20 ps to 30 ps shorter off
# pulse than 3 at every corner in the chain bench (doc/cells.rst,
# section 3).
set chain_rule {
    fanout_max  2.0
    ratio       3.5
    input       10e-15
}

# Reference clock buffer. Its chain has a fanout of at most 3, because
# pfet_01v8_lvt pull-ups at a fanout of 4 did not swing fully at ss_hot.
# The output widths start from a schematic run that gave a 55 ps rise
# and a 102 ps fall at tt. Each round of the search runs a grid around
# the widths that the runs so far give for the middle of both bands,
# with widths apart by the step, until an output passes.
set reference {
    wn          190
    wp          1900
    fanout_max  3.0
    step        0.04
    rounds      3
}

# Fingers: finger width and fingers a row in the layout. A row of p
# fingers stays within reach of the n-tap ring (LU.3).
set fingering {
    pfet_01v8_lvt  {finger 8  per_row 25}
    pfet_01v8      {finger 5  per_row 25}
    nfet_01v8_lvt  {finger 5  per_row 40}
}
