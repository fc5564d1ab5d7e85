.. Written by benches/lib/datasheet.tcl from the runs of make characterise, do not edit.

=======  =========  =========  =========
corner   rise (ps)  fall (ps)  Pin2 (mW)
=======  =========  =========  =========
tt       96         82         25.9
ss_cold  107        88         19.5
ss_hot   136        126        24.0
ff_cold  70         59         28.7
ff_hot   104        93         35.6
=======  =========  =========  =========
