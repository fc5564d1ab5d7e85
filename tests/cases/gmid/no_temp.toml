# ------------------------------------------------------------------------
# no_temp.toml   Corner table without a temperature
# ------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
