# Not a journal: the third run is cut short
candidate {a/1 p40} 1 {mp {device pfet_01v8_lvt w 2400 l 0.35 nf 300 rows 12}}
run {a/1 p40} tt 0.01 {vclk_at_mn_on_mv -50 settled 1}
run {a/1 p40} tt
