/* garbled.lib   a Liberty file cut off in the middle of a table */
library (seven_carry_tt_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (INV_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) {
          values ( "0.0137962, 0.0185251
