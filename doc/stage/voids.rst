.. Written by benches/lib/stage_sheet.tcl from the stage runs of signoff run, do not edit.

No run was voided.
