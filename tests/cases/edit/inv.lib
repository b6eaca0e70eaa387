/* inv_1 alone, with small tables */
library ("gorse_tt_025C_1v80") {
  technology ("cmos") ;
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1nW" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1.0000000000, "pf") ;
  default_max_transition : 1.5 ;
  default_operating_conditions : "tt_025C_1v80" ;
  voltage_map ("VGND", 0.0000000000) ;
  voltage_map ("VPWR", 1.8) ;
  nom_process : 1.0000000000 ;
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  slew_derate_from_library : 1.0000000000 ;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8 ;
    process : 1.0000000000 ;
    temperature : 25 ;
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition" ;
    variable_2 : "normalized_voltage" ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ("0.01, 1.5") ;
    index_2 ("0, 0.5, 1") ;
    driver_waveform_name : "ramp" ;
    values ("0, 0.0083333, 0.016667", \
      "0, 1.25, 2.5") ;
  }
  lu_table_template ("inv_1_2x2") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 1.5") ;
    index_2 ("0.0005, 0.18") ;
  }
  power_lut_template ("inv_1_power_2x2") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 1.5") ;
    index_2 ("0.0005, 0.18") ;
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.75 ;
    cell_footprint : "sky130_fd_sc_hd__inv" ;
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      voltage_name : "VPWR" ;
    }
    pin ("A") {
      direction : "input" ;
      capacitance : 0.0021 ;
      max_transition : 1.5 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "(!A)" ;
      max_capacitance : 0.18 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("inv_1_2x2") {
          values ("0.017, 1.35", \
            "0.1, 1.5") ;
        }
        rise_transition ("inv_1_2x2") {
          values ("0.011, 1.9", \
            "0.2, 2.0") ;
        }
        cell_fall ("inv_1_2x2") {
          values ("0.01, 0.59", \
            "0.09, 0.7") ;
        }
        fall_transition ("inv_1_2x2") {
          values ("0.0045, 0.77", \
            "0.1, 0.8") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power ("inv_1_power_2x2") {
          values ("0.001, 0.002", \
            "0.003, 0.004") ;
        }
        fall_power ("inv_1_power_2x2") {
          values ("0.0011, 0.0021", \
            "0.0031, 0.0041") ;
        }
      }
    }
  }
}
