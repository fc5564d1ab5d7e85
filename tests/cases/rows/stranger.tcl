# Not a journal: a run of a candidate that the journal does not list
candidate {a/1 p40} 1 {mp {device pfet_01v8_lvt w 2400 l 0.35 nf 300 rows 12}}
run {b/1 p40} tt 0.01 {vclk_at_mn_on_mv -50 settled 1}
