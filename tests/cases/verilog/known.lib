/* A small library for the Verilog writer's tests. The tables of lifta_hv__inv_1 are 5 x 3 and every
   entry differs, so a wrong row, column, edge or unit gives another delay. */
library (lifta_hv__known) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1.0 ;
  nom_temperature : 25.0 ;
  nom_voltage : 3.3 ;

  lu_table_template (delay_5x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8") ;
    index_2 ("0.005, 0.02, 0.08") ;
  }

  cell (lifta_hv__inv_1) {
    area : 9.768 ;
    pg_pin (VPWR) { pg_type : primary_power ; voltage_name : VPWR ; }
    pg_pin (VGND) { pg_type : primary_ground ; voltage_name : VGND ; }
    pg_pin (VPB) { pg_type : nwell ; voltage_name : VPB ; }
    pg_pin (VNB) { pg_type : pwell ; voltage_name : VNB ; }
    pin (A) {
      direction : input ;
      capacitance : 0.0041 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.08 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_5x3) {
          values ("0.101, 0.142, 0.303", \
                  "0.111, 0.152, 0.313", \
                  "0.121, 0.162, 0.323", \
                  "0.131, 0.172, 0.333", \
                  "0.141, 0.182, 0.343") ;
        }
        cell_fall (delay_5x3) {
          values ("0.205, 0.236, 0.407", \
                  "0.215, 0.246, 0.417", \
                  "0.225, 0.256, 0.427", \
                  "0.235, 0.266, 0.437", \
                  "0.245, 0.276, 0.447") ;
        }
        rise_transition (delay_5x3) {
          values ("0.05, 0.06, 0.07", "0.06, 0.07, 0.08", "0.07, 0.08, 0.09", "0.08, 0.09, 0.10", "0.09, 0.10, 0.11") ;
        }
        fall_transition (delay_5x3) {
          values ("0.04, 0.05, 0.06", "0.05, 0.06, 0.07", "0.06, 0.07, 0.08", "0.07, 0.08, 0.09", "0.08, 0.09, 0.10") ;
        }
      }
    }
  }

  /* two timing groups from A, each slower on one edge */
  cell (lifta_hv__buf_2) {
    area : 12.21 ;
    pin (A) { direction : input ; capacitance : 0.004 ; }
    pin (X) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (delay_5x3) {
          values ("1, 1, 1", "1, 1, 1", "1, 0.410, 1", "1, 1, 1", "1, 1, 1") ;
        }
        cell_fall (delay_5x3) {
          values ("1, 1, 1", "1, 1, 1", "1, 0.350, 1", "1, 1, 1", "1, 1, 1") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (delay_5x3) {
          values ("2, 2, 2", "2, 2, 2", "2, 0.390, 2", "2, 2, 2", "2, 2, 2") ;
        }
        cell_fall (delay_5x3) {
          values ("2, 2, 2", "2, 2, 2", "2, 0.370, 2", "2, 2, 2", "2, 2, 2") ;
        }
      }
    }
  }
}
