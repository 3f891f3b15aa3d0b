/* datasheet test library at ss_100C_3v00: an inverter and a tap, with 3 by 3 tables */
library ("lifta_hv__ss_100C_3v00") {
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, "pf") ;
  nom_voltage : 3.0 ;
  nom_temperature : 100 ;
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
    cell_leakage_power : 6.0000e-02 ;
    leakage_power () {
      when : "!A" ;
      value : 1.1000e-01 ;
      related_pg_pin : "VPWR" ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.0000e-02 ;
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
      capacitance : 0.0044080 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      max_capacitance : 0.1373573 ;
      timing () {
        related_pin : "A" ;
        timing_sense : "negative_unate" ;
        timing_type : "combinational" ;
        cell_rise ("inv_1__Y") {
          values ( \
            "0.07500, 0.09000, 0.13500", \
            "0.10500, 0.12000, 0.16500", \
            "0.15000, 0.16500, 0.21000" ) ;
        }
        rise_transition ("inv_1__Y") {
          values ( \
            "0.04500, 0.06750, 0.15000", \
            "0.06000, 0.08250, 0.16500", \
            "0.09000, 0.11250, 0.19500" ) ;
        }
        cell_fall ("inv_1__Y") {
          values ( \
            "0.06000, 0.07500, 0.12000", \
            "0.08250, 0.09750, 0.14250", \
            "0.11250, 0.12750, 0.17250" ) ;
        }
        fall_transition ("inv_1__Y") {
          values ( \
            "0.03750, 0.06000, 0.13500", \
            "0.05250, 0.07500, 0.15000", \
            "0.07500, 0.09750, 0.17250" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : "VPWR" ;
        rise_power ("inv_1__Y__energy") {
          values ( \
            "0.032000, 0.032800, 0.033600", \
            "0.036800, 0.037600, 0.038400", \
            "0.042400, 0.043200, 0.044000" ) ;
        }
        fall_power ("inv_1__Y__energy") {
          values ( \
            "-0.009600, -0.008800, -0.008000", \
            "-0.007200, -0.006400, -0.005600", \
            "-0.000800, 0.000000, 0.000800" ) ;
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
