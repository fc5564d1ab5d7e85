name = "case"

[[bench]]
name     = "other"
deck     = "benches/other.sp"
may_fail = ["first_cross", "second_cross"]

[[bench]]
name     = "stage"
deck     = "benches/stage.sp"
may_fail = ["vn_cross"]

[[spec]]
name     = "row"
may_fail = ["not_a_bench_key"]
