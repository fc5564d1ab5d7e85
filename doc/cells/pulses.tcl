# Written by benches/lib/datasheet.tcl from the chain bench of make
# characterise, do not edit.

candidate light/2400
corners {
    tt       {least_off_pulse_ps 290}
    ss_cold  {least_off_pulse_ps 340}
    ss_hot   {least_off_pulse_ps 390}
    ff_cold  {least_off_pulse_ps 220}
    ff_hot   {least_off_pulse_ps 300}
}
