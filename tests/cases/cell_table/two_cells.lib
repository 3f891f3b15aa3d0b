/* an inverter on a 3 x 3 grid and a tap with no logic pin */
library (two_cells) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  leakage_power_unit : "1nW" ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.3, 0.5") ;
    index_2 ("0.001, 0.005, 0.01") ;
  }
  cell (inv) {
    area : 5.8608 ;
    cell_leakage_power : 0.006 ;
    pin (A) {
      direction : input ;
      capacitance : 0.00464 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x3) {
          index_2 ("0.002, 0.02, 0.2") ;
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9") ;
        }
        cell_fall (delay_3x3) {
          index_2 ("0.002, 0.02, 0.2") ;
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.09") ;
        }
      }
    }
  }
  cell (tap) {
    area : 3.9072 ;
  }
}
