# ------------------------------------------------------------------------------
# limits_garbled.toml   a corner table that is no TOML
# ------------------------------------------------------------------------------
[[corner]
name = "tt"
