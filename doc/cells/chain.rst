.. Written by benches/lib/datasheet.tcl from the runs of make characterise, do not edit.

=======  ==========  ==========  ====  ========  ========  =======  =======  ===============  ==============
corner   rise delay  fall delay  skew  Vdr rise  Vdr fall  Vp rise  Vp fall  least off pulse  least on pulse
=======  ==========  ==========  ====  ========  ========  =======  =======  ===============  ==============
tt       614         623         9     146       106       178      114      310              250
ss_cold  729         730         1     156       106       182      105      350              290
ss_hot   863         877         15    207       162       254      172      410              370
ff_cold  447         456         9     108       77        132      83       230              180
ff_hot   577         604         27    165       125       214      135      320              260
=======  ==========  ==========  ====  ========  ========  =======  =======  ===============  ==============
