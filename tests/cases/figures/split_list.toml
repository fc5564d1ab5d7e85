name = "case"

[[bench]]
name     = "stage"
deck     = "benches/stage.sp"
may_fail = [
    "vn_cross",
]
