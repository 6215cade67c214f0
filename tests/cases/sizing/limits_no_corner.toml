# ------------------------------------------------------------------------------
# limits_no_corner.toml   limits without a corner
# ------------------------------------------------------------------------------
kind = "cells"
