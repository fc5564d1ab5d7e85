# ------------------------------------------------------------------------
# twice.toml   Two corner tables of the same name
# ------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "tt"
process = "ss"
vdd     = 1.14
temp    = 125
