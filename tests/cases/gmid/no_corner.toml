# ------------------------------------------------------------------------
# no_corner.toml   Limits without any corner table
# ------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "ripple"
figure = "converter.ripple_pct"
max    = 5
