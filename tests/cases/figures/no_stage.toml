name = "case"

[[bench]]
name     = "other"
deck     = "benches/other.sp"
may_fail = ["vn_cross"]
