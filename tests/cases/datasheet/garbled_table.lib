/* garbled_table.lib   a 3 by 3 delay table whose middle row lacks an entry */
library (small_table) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.35");
    index_2 ("0.002, 0.012, 0.032");
  }
  cell (INV_1) {
    area : 4.2336;
    cell_leakage_power : 50;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.020, 0.040, 0.080", \
            "0.040, 0.140", \
            "0.090, 0.150, 0.250");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.15, 0.35");
          index_2 ("0.002, 0.012, 0.032");
          values ( \
            "0.010, 0.020, 0.040", \
            "0.020, 0.040, 0.070", \
            "0.045, 0.075, 0.125");
        }
      }
    }
  }
}
