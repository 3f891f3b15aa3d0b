/* fa_odd_1's CIN_N to SUM arc on a 3 x 3 grid held at 22 fF on the carry output, with an arc of A and a positive_unate group of
   CIN_N beside it that the bench must pass over */
library (small) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  slew_lower_threshold_pct_rise : 20.0 ;
  slew_lower_threshold_pct_fall : 20.0 ;
  slew_upper_threshold_pct_rise : 80.0 ;
  slew_upper_threshold_pct_fall : 80.0 ;
  input_threshold_pct_rise : 50.0 ;
  input_threshold_pct_fall : 50.0 ;
  output_threshold_pct_rise : 50.0 ;
  output_threshold_pct_fall : 50.0 ;
  lu_table_template (delay_3x3) {
    variable_1 : related_out_total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    variable_3 : total_output_net_capacitance ;
    index_1 ("0.022") ;
    index_2 ("0.1, 0.3, 0.5") ;
    index_3 ("0.001, 0.005, 0.01") ;
  }
  cell (lifta_hv__fa_odd_1) {
    area : 68.376 ;
    pin (CIN_N) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (SUM) {
      direction : output ;
      function : "A ^ B ^ !CIN_N" ;
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        cell_rise (delay_3x3) {
          values ("9, 9, 9", "9, 9, 9", "9, 9, 9") ;
        }
        cell_fall (delay_3x3) {
          values ("9, 9, 9", "9, 9, 9", "9, 9, 9") ;
        }
      }
      timing () {
        related_pin : "CIN_N" ;
        timing_sense : positive_unate ;
        cell_rise (delay_3x3) {
          values ("7, 7, 7", "7, 7, 7", "7, 7, 7") ;
        }
        cell_fall (delay_3x3) {
          values ("7, 7, 7", "7, 7, 7", "7, 7, 7") ;
        }
      }
      timing () {
        related_pin : "CIN_N" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x3) {
          values ("0.400, 0.440, 0.500", \
                  "0.460, 0.520, 0.580", \
                  "0.540, 0.600, 0.700") ;
        }
        cell_fall (delay_3x3) {
          values ("0.200, 0.220, 0.250", \
                  "0.230, 0.260, 0.290", \
                  "0.270, 0.300, 0.350") ;
        }
      }
    }
  }
}
