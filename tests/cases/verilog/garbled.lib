/* the colon after related_pin is missing */
library (lifta_hv__garbled) {
  time_unit : "1ns" ;
  cell (lifta_hv__inv_1) {
    pin (A) { direction : input ; }
    pin (Y) {
      direction : output ;
      timing () {
        related_pin "A" ;
        cell_rise (scalar) { values ("0.1") ; }
        cell_fall (scalar) { values ("0.1") ; }
      }
    }
  }
}
