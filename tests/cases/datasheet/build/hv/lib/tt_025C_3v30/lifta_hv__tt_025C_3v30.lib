/* datasheet test library at tt_025C_3v30: an inverter and a tap, with 3 by 3 tables */
library ("lifta_hv__tt_025C_3v30") {
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, "pf") ;
  nom_voltage : 3.3 ;
  nom_temperature : 25 ;
  lu_table_template ("inv_1__Y") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.10000, 0.20000, 0.35000") ;
    index_2 ("0.0005000, 0.0020000, 0.0100000") ;
  }
  power_lut_template ("inv_1__Y__energy") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.10000, 0.20000, 0.35000") ;
    index_2 ("0.0005000, 0.0020000, 0.0100000") ;
  }
  cell ("lifta_hv__inv_1") {
    area : 5.8608 ;
    cell_leakage_power : 6.0000e-03 ;
    leakage_power () {
      when : "!A" ;
      value : 1.1000e-02 ;
      related_pg_pin : "VPWR" ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.0000e-03 ;
      related_pg_pin : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
    }
    pin ("A") {
      direction : "input" ;
      capacitance : 0.0046400 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      max_capacitance : 0.1445866 ;
      timing () {
        related_pin : "A" ;
        timing_sense : "negative_unate" ;
        timing_type : "combinational" ;
        cell_rise ("inv_1__Y") {
          values ( \
            "0.05000, 0.06000, 0.09000", \
            "0.07000, 0.08000, 0.11000", \
            "0.10000, 0.11000, 0.14000" ) ;
        }
        rise_transition ("inv_1__Y") {
          values ( \
            "0.03000, 0.04500, 0.10000", \
            "0.04000, 0.05500, 0.11000", \
            "0.06000, 0.07500, 0.13000" ) ;
        }
        cell_fall ("inv_1__Y") {
          values ( \
            "0.04000, 0.05000, 0.08000", \
            "0.05500, 0.06500, 0.09500", \
            "0.07500, 0.08500, 0.11500" ) ;
        }
        fall_transition ("inv_1__Y") {
          values ( \
            "0.02500, 0.04000, 0.09000", \
            "0.03500, 0.05000, 0.10000", \
            "0.05000, 0.06500, 0.11500" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : "VPWR" ;
        rise_power ("inv_1__Y__energy") {
          values ( \
            "0.040000, 0.041000, 0.042000", \
            "0.046000, 0.047000, 0.048000", \
            "0.053000, 0.054000, 0.055000" ) ;
        }
        fall_power ("inv_1__Y__energy") {
          values ( \
            "-0.012000, -0.011000, -0.010000", \
            "-0.009000, -0.008000, -0.007000", \
            "-0.001000, 0.000000, 0.001000" ) ;
        }
      }
    }
  }
  cell ("lifta_hv__tap_1") {
    area : 3.9072 ;
    dont_use : true ;
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
    }
  }
}
