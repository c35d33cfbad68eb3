/* Test input for the Yosys mapping check only. Its numbers are not characterised, since every
   table is a single made-up value, and must never be used for timing or power. It holds one
   buffer and no flop, so a design with a reset flop cannot map onto it. */
library (mapping_buffer_test) {
  technology (cmos);
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_buf_4) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
}
