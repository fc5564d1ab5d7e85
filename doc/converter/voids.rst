.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

No run was voided.
