# ------------------------------------------------------------------------------
# limits_no_vdd.toml   a corner without its supply
# ------------------------------------------------------------------------------
[[corner]]
name    = "tt"
process = "tt"
temp    = 25
