.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

=========  =======  =========  ================================================
bench      corner   load (mA)  first error                                     
=========  =======  =========  ================================================
converter  ss_cold  10         measure  frame_on  when(WHEN) : out of interval
converter  ss_cold  20         measure  frame_on  when(WHEN) : out of interval
converter  ss_cold  30         measure  frame_on  when(WHEN) : out of interval
converter  ss_hot   10         measure  frame_on  when(WHEN) : out of interval
converter  ss_hot   20         measure  frame_on  when(WHEN) : out of interval
converter  ss_hot   30         the measured periods start before the saved data
recovery   ss_cold  30         measure  frame_on  when(WHEN) : out of interval
recovery   ss_hot   30         the measured periods start before the saved data
=========  =======  =========  ================================================
