/* ----------------------------------------------------------------------
 * garbled.lib   Inverter case cut off inside a table
 * ----------------------------------------------------------------------
 */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  cell (INV) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.015325, 0.0230575, 0.03079, 0.0385225, 0.046255", \
            "0.0231175, 0.0346813, 0.046245, 0.0578087, 0.0693725", \
            "0.03091, 0.046305, 0.0613, 0.077095, 0.09249", \
            "0.0387025, 0.0579288, 0.077155, 0.0963813, 0.115608", \
            "0.046495, 0.0695525, 0.09261, 0.115668, 0.138725" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01226, 0.01846, 0.02466, 0.03086, 0.03706", \
            "0.01852, 0.027785, 0.03705, 0.046315, 0.05558", \
            "0.02478, 0.03711, 0.04904, 0.06177, 0.0741", \
            "0.03104, 0.046435, 0.06183, 0.077225, 0.09262", \
            "0.0373, 0.05576, 0.07422, 0.09268, 0.11114" \
