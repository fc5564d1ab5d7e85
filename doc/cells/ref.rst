.. Written by benches/lib/datasheet.tcl from the runs of make characterise, do not edit.

=======  =========  =========  =========
corner   rise (ps)  fall (ps)  Pin2 (mW)
=======  =========  =========  =========
tt       93         84         24.9
ss_cold  104        92         18.7
ss_hot   133        125        23.1
ff_cold  68         59         27.6
ff_hot   101        93         34.6
=======  =========  =========  =========
