# Written by benches/lib/datasheet.tcl from the chain bench of make
# characterise, do not edit.

candidate light/2000/f3.0
corners {
    tt       {least_off_pulse_ps 310}
    ss_cold  {least_off_pulse_ps 350}
    ss_hot   {least_off_pulse_ps 410}
    ff_cold  {least_off_pulse_ps 230}
    ff_hot   {least_off_pulse_ps 320}
}
