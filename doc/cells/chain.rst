.. Written by benches/lib/datasheet.tcl from the runs of make characterise, do not edit.

=======  ==========  ==========  ====  ========  ========  =======  =======  ===============  ==============
corner   rise delay  fall delay  skew  Vdr rise  Vdr fall  Vp rise  Vp fall  least off pulse  least on pulse
=======  ==========  ==========  ====  ========  ========  =======  =======  ===============  ==============
tt       690         699         9     122       91        163      119      280              220
ss_cold  802         807         5     130       93        168      116      320              250
ss_hot   968         982         14    171       135       235      173      380              320
ff_cold  506         512         6     90        67        119      87       210              170
ff_hot   663         682         18    138       104       205      130      290              240
=======  ==========  ==========  ====  ========  ========  =======  =======  ===============  ==============
