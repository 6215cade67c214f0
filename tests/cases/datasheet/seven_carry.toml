# ------------------------------------------------------------------------------
# seven_carry.toml   spec rows of the datasheet tests
# ------------------------------------------------------------------------------

spec = [
  { name = "swing_inv_y_low",          figure = "swing.inv_y_low",  max = 1,          unit = "% of VDD", about = "Y of INV_1, highest low" },
  { name = "swing_inv_y_low_mismatch", figure = "swing.inv_y_low",  max = 1,          unit = "% of VDD", about = "Y of INV_1, highest low", samples = 3 },
  { name = "inv_drive",                figure = "drive.inv_y",      min = 0.5,        unit = "mA",       about = "Y of INV_1, drive" },
  { name = "inv_threshold",            figure = "drive.inv_vth",    min = 0.4, max = 0.8, unit = "V",    about = "INV_1, switching threshold" },
  { name = "inv_4_drive",              figure = "drive.inv_4_y",    min = 2,          unit = "mA",       about = "Y of INV_10, drive" },
  { name = "xinv_drive",               figure = "drive.xinv_y",     min = 2,          unit = "mA",       about = "Y of XINV_1, drive" },
  { name = "swing_xor_x_low",          figure = "swing.xor_x_low",  max = 1,          unit = "% of VDD", about = "X of XOR2_DCVSL_1, highest low" },
]
