.. Written by benches/lib/stage_sheet.tcl from the stage runs of signoff run, do not edit.

* ff_cold, 10 mA: Pin1 - Pin2 is not positive, so no efficiency is printed
* ff_hot, 10 mA: Pin1 - Pin2 is not positive, so no efficiency is printed
