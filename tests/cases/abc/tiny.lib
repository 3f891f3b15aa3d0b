/* an inverter, a buffer and a mux with two-index tables, which ABC's reader takes */
library ("tiny") {
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, "pf") ;
  nom_process : 1 ;
  nom_voltage : 3.3 ;
  nom_temperature : 25 ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  lu_table_template ("plain") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 1.0") ;
    index_2 ("0.001, 0.1") ;
  }
  cell ("tiny_inv") {
    area : 5.86 ;
    pin ("A") {
      direction : "input" ;
      capacitance : 0.005 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      max_capacitance : 0.1 ;
      timing () {
        related_pin : "A" ;
        timing_sense : "negative_unate" ;
        timing_type : "combinational" ;
        cell_rise ("plain") {
          values ("0.05, 0.5", "0.2, 0.7") ;
        }
        rise_transition ("plain") {
          values ("0.03, 0.6", "0.2, 0.8") ;
        }
        cell_fall ("plain") {
          values ("0.04, 0.4", "0.1, 0.5") ;
        }
        fall_transition ("plain") {
          values ("0.02, 0.5", "0.2, 0.7") ;
        }
      }
    }
  }
  cell ("tiny_buf") {
    area : 15.63 ;
    pin ("A") {
      direction : "input" ;
      capacitance : 0.005 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "A" ;
      max_capacitance : 0.1 ;
      timing () {
        related_pin : "A" ;
        timing_sense : "positive_unate" ;
        timing_type : "combinational" ;
        cell_rise ("plain") {
          values ("0.05, 0.5", "0.2, 0.7") ;
        }
        rise_transition ("plain") {
          values ("0.03, 0.6", "0.2, 0.8") ;
        }
        cell_fall ("plain") {
          values ("0.04, 0.4", "0.1, 0.5") ;
        }
        fall_transition ("plain") {
          values ("0.02, 0.5", "0.2, 0.7") ;
        }
      }
    }
  }
  cell ("tiny_mux2") {
    area : 27.35 ;
    pin ("A0") {
      direction : "input" ;
      capacitance : 0.005 ;
    }
    pin ("A1") {
      direction : "input" ;
      capacitance : 0.005 ;
    }
    pin ("S") {
      direction : "input" ;
      capacitance : 0.005 ;
    }
    pin ("X") {
      direction : "output" ;
      function : "(S & A1) | (!S & A0)" ;
      max_capacitance : 0.1 ;
      timing () {
        related_pin : "A0" ;
        timing_sense : "positive_unate" ;
        timing_type : "combinational" ;
        cell_rise ("plain") {
          values ("0.05, 0.5", "0.2, 0.7") ;
        }
        rise_transition ("plain") {
          values ("0.03, 0.6", "0.2, 0.8") ;
        }
        cell_fall ("plain") {
          values ("0.04, 0.4", "0.1, 0.5") ;
        }
        fall_transition ("plain") {
          values ("0.02, 0.5", "0.2, 0.7") ;
        }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : "positive_unate" ;
        timing_type : "combinational" ;
        cell_rise ("plain") {
          values ("0.05, 0.5", "0.2, 0.7") ;
        }
        rise_transition ("plain") {
          values ("0.03, 0.6", "0.2, 0.8") ;
        }
        cell_fall ("plain") {
          values ("0.04, 0.4", "0.1, 0.5") ;
        }
        fall_transition ("plain") {
          values ("0.02, 0.5", "0.2, 0.7") ;
        }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : "non_unate" ;
        timing_type : "combinational" ;
        cell_rise ("plain") {
          values ("0.05, 0.5", "0.2, 0.7") ;
        }
        rise_transition ("plain") {
          values ("0.03, 0.6", "0.2, 0.8") ;
        }
        cell_fall ("plain") {
          values ("0.04, 0.4", "0.1, 0.5") ;
        }
        fall_transition ("plain") {
          values ("0.02, 0.5", "0.2, 0.7") ;
        }
      }
    }
  }
}
