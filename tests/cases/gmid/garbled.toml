# ------------------------------------------------------------------------
# garbled.toml   Corner table with a line that is not key = value
# ------------------------------------------------------------------------

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     1.20
temp    = 27
