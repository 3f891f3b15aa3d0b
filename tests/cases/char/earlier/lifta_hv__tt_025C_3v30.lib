/* An earlier typical Liberty of four cells, in an order that is not the cells' file order, written
   for the characterisation tests. Its inv_1 entry holds values that no run gives, and nand2_1 and
   buf_1 have no stick among the test cells. */
library ("lifta_hv__tt_025C_3v30") {
  technology ("cmos") ;
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, "pf") ;
  nom_process : 1 ;
  nom_voltage : 3.3 ;
  nom_temperature : 25 ;
  operating_conditions ("tt_025C_3v30") {
    process : 1 ;
    voltage : 3.3 ;
    temperature : 25 ;
  }
  default_operating_conditions : "tt_025C_3v30" ;
  voltage_map ("VPWR", 3.3) ;
  voltage_map ("VPB", 3.3) ;
  voltage_map ("VGND", 0) ;
  voltage_map ("VNB", 0) ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  default_max_transition : 1.50000 ;
  default_cell_leakage_power : 0 ;
  default_leakage_power_density : 0 ;
  default_fanout_load : 1 ;
  default_inout_pin_cap : 0 ;
  default_input_pin_cap : 0 ;
  default_output_pin_cap : 0 ;
  lu_table_template ("ramp") {
    variable_1 : input_net_transition ;
    variable_2 : normalized_voltage ;
  }
  normalized_driver_waveform ("ramp") {
    index_1 ("0.05000, 0.10000, 0.20000, 0.35000, 0.60000, 1.00000, 1.50000") ;
    index_2 ("0, 0.2, 0.5, 0.8, 1") ;
    values ( \
      "0.00000, 0.01667, 0.04167, 0.06667, 0.08333", \
      "0.00000, 0.03333, 0.08333, 0.13333, 0.16667", \
      "0.00000, 0.06667, 0.16667, 0.26667, 0.33333", \
      "0.00000, 0.11667, 0.29167, 0.46667, 0.58333", \
      "0.00000, 0.20000, 0.50000, 0.80000, 1.00000", \
      "0.00000, 0.33333, 0.83333, 1.33333, 1.66667", \
      "0.00000, 0.50000, 1.25000, 2.00000, 2.50000" ) ;
  }
  lu_table_template ("nand2_1__Y") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05000, 1.50000") ;
    index_2 ("0.0005000, 0.0300000") ;
  }
  lu_table_template ("inv_1__Y") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05000, 1.50000") ;
    index_2 ("0.0005000, 0.0300000") ;
  }
  lu_table_template ("bad_1__Y") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05000, 1.50000") ;
    index_2 ("0.0005000, 0.0300000") ;
  }
  lu_table_template ("buf_1__X") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05000, 1.50000") ;
    index_2 ("0.0005000, 0.0300000") ;
  }
  cell ("lifta_hv__nand2_1") {
    area : 7.3260 ;   /* kept as written */
    pin ("A") {
      direction : "input" ;
      capacitance : 0.0040000 ;
    }
    pin ("B") {
      direction : "input" ;
      capacitance : 0.0040000 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "!(A&B)" ;
      timing () {
        related_pin : "A" ;
        cell_rise ("nand2_1__Y") {
          values ( \
            "0.11000, 0.52000", \
            "0.11000, 0.52000" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        cell_rise ("nand2_1__Y") {
          values ( \
            "0.11000, 0.52000", \
            "0.11000, 0.52000" ) ;
        }
      }
    }
  }
  cell ("lifta_hv__inv_1") {
    area : 1.0000 ;
    pin ("A") {
      direction : "input" ;
      capacitance : 0.0040000 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise ("inv_1__Y") {
          values ( \
            "9.00000, 9.00000", \
            "9.00000, 9.00000" ) ;
        }
      }
    }
  }
  cell ("lifta_hv__bad_1") {
    area : 5.8608 ;
    pin ("A") {
      direction : "input" ;
      capacitance : 0.0040000 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise ("bad_1__Y") {
          values ( \
            "0.21000, 0.62000", \
            "0.21000, 0.62000" ) ;
        }
      }
    }
  }
  cell ("lifta_hv__buf_1") {
    area : 7.3260 ;
    pin ("A") {
      direction : "input" ;
      capacitance : 0.0040000 ;
    }
    pin ("X") {
      direction : "output" ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        cell_rise ("buf_1__X") {
          values ( \
            "0.31000, 0.72000", \
            "0.31000, 0.72000" ) ;
        }
      }
    }
  }
}
