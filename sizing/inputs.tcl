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
# chosen by the PWM bench's corner sweeps (doc/pwm.rst, section 5). Both
# VB-gated ramp sources are drawn at L = 0.5 um, so that the loop's lock
# holds each ramp's share of the period. The ramp capacitors are MIM and
# the hold capacitor on VCTRL is MOS.
set pwm_sizes {
    pwm_clkn       {device nfet_01v8_lvt   w 2     l 0.15}
    pwm_clkp       {device pfet_01v8_lvt   w 4     l 0.35}
    pwm_ckn        {device nfet_01v8_lvt   w 3     l 0.15}
    pwm_ckp        {device pfet_01v8_lvt   w 6     l 0.35}
    pwm_bufp       {device pfet_01v8_lvt   w 2     l 0.35}
    pwm_upswitch   {device pfet_01v8_lvt   w 2     l 0.35}
    pwm_upsource   {device pfet_01v8_lvt   w 5.3   l 1}
    pwm_dnswitch   {device nfet_01v8_lvt   w 1     l 0.15}
    pwm_dnsource   {device nfet_01v8_lvt   w 2     l 1}
    pwm_rpump      {device res_high_po     w 0.35  l 60}
    pwm_ndiode     {device nfet_01v8_lvt   w 2     l 1}
    pwm_pdiode     {device pfet_01v8_lvt   w 2     l 1}
    pwm_vbcap      {device cap_mim_m3_1    w 8.5   l 8.5}
    pwm_biascap    {device cap_mim_m3_1    w 3     l 3}
    pwm_sreset     {device nfet_01v8_lvt   w 4     l 0.15}
    pwm_ssource    {device pfet_01v8_lvt   w 8.5   l 0.5}
    pwm_scap       {device cap_mim_m3_1    w 2.84  l 2.84}
    pwm_sdetn      {device nfet_01v8_lvt   w 3.1   l 0.15}
    pwm_sdetp      {device pfet_01v8_lvt   w 4.6   l 0.35}
    pwm_wbn        {device nfet_01v8_lvt   w 3     l 0.15}
    pwm_wbp        {device pfet_01v8_lvt   w 4.6   l 0.35}
    pwm_wbq        {device pfet_01v8       w 3     l 0.15}
    pwm_ynode      {device nfet_01v8_lvt   w 3     l 0.15}
    pwm_ypull      {device pfet_01v8_lvt   w 7.5   l 0.5}
    pwm_acap       {device cap_mim_m3_1    w 1.2   l 1.2}
    pwm_aoutn      {device nfet_01v8_lvt   w 1.4   l 0.15}
    pwm_detn       {device nfet_01v8_lvt   w 1.5   l 0.15}
    pwm_detp       {device pfet_01v8_lvt   w 1.5   l 0.35}
    pwm_liftn      {device nfet_01v8_lvt   w 0.8   l 0.15}
    pwm_liftp      {device pfet_01v8_lvt   w 4     l 0.35}
    pwm_tgdn       {device nfet_01v8_lvt   w 1.9   l 0.15}
    pwm_bfall      {device nfet_01v8_lvt   w 0.42  l 0.25}
    pwm_bnode      {device nfet_01v8_lvt   w 3     l 0.15}
    pwm_bsource    {device pfet_01v8_lvt   w 2.9   l 0.5}
    pwm_bcap       {device cap_mim_m3_1    w 1.25  l 1.25}
    pwm_icap       {device cap_mim_m3_1    w 3.2   l 3.2}
    pwm_tgn        {device nfet_01v8_lvt   w 1.9   l 0.15}
    pwm_tgp        {device pfet_01v8_lvt   w 8.7   l 0.35}
    pwm_lift       {device pfet_01v8_lvt   w 3     l 0.35}
    pwm_holdn      {device nfet_01v8_lvt   w 20    l 6}
    pwm_holdp      {device pfet_01v8_lvt   w 20    l 6}
    pwm_nandn      {device nfet_01v8_lvt   w 2     l 0.15}
    pwm_nandp      {device pfet_01v8_lvt   w 2     l 0.35}
}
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
