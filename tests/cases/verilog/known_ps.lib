/* lifta_hv__inv_1 of known.lib with its delays in ps */
library (lifta_hv__known_ps) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  capacitive_load_unit (1, pf) ;

  cell (lifta_hv__inv_1) {
    pin (A) { direction : input ; capacitance : 0.0041 ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_5x3) {
          index_1 ("50, 100, 200, 400, 800") ;
          index_2 ("0.005, 0.02, 0.08") ;
          values ("101, 142, 303", "111, 152, 313", "121, 162, 323", "131, 172, 333", "141, 182, 343") ;
        }
        cell_fall (delay_5x3) {
          index_1 ("50, 100, 200, 400, 800") ;
          index_2 ("0.005, 0.02, 0.08") ;
          values ("205, 236, 407", "215, 246, 417", "225, 256, 427", "235, 266, 437", "245, 276, 447") ;
        }
      }
    }
  }
}
