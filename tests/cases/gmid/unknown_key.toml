# ------------------------------------------------------------------------
# unknown_key.toml   Corner table with a key the reader does not know
# ------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27
vmax    = 1.30
