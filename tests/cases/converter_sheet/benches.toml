# Bench tables of a signoff file, for the may_fail reader

[[bench]]
name = "plain"
deck = "benches/plain.sp"

[[bench]]
name     = "twice"
deck     = "benches/twice.sp"
may_fail = ["vn_cross"]

[[bench]]
name     = "twice"
deck     = "benches/twice.sp"

[[bench]]
name     = "spread"
deck     = "benches/spread.sp"
may_fail = ["vn_cross",
            "lx_fall_end"]

[[spec]]
name   = "plain_vout"
figure = "plain.vout_v"
