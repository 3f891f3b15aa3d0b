/* a tie cell, whose outputs have functions and no arc, and a tap */
library (tie) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  leakage_power_unit : "1nW" ;
  cell (tie) {
    area : 9.768 ;
    cell_leakage_power : 0.002 ;
    pin (HI) {
      direction : output ;
      function : "1" ;
    }
    pin (LO) {
      direction : output ;
      function : "0" ;
    }
  }
  cell (tap) {
    area : 3.9072 ;
  }
}
