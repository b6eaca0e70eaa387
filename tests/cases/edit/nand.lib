/* nand2_1 alone, with the header of inv.lib */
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
  lu_table_template ("nand2_1_2x2") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 1.5") ;
    index_2 ("0.0005, 0.18") ;
  }
  power_lut_template ("nand2_1_power_2x2") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 1.5") ;
    index_2 ("0.0005, 0.18") ;
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.75 ;
    cell_footprint : "sky130_fd_sc_hd__nand2" ;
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
      capacitance : 0.0024 ;
      max_transition : 1.5 ;
    }
    pin ("B") {
      direction : "input" ;
      capacitance : 0.0023 ;
      max_transition : 1.5 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "(!A) | (!B)" ;
      max_capacitance : 0.17 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("nand2_1_2x2") {
          values ("0.0204, 1.62", \
            "0.12, 1.8") ;
        }
        rise_transition ("nand2_1_2x2") {
          values ("0.0132, 2.28", \
            "0.24, 2.4") ;
        }
        cell_fall ("nand2_1_2x2") {
          values ("0.012, 0.708", \
            "0.108, 0.84") ;
        }
        fall_transition ("nand2_1_2x2") {
          values ("0.0054, 0.924", \
            "0.12, 0.96") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power ("nand2_1_power_2x2") {
          values ("0.001, 0.002", \
            "0.003, 0.004") ;
        }
        fall_power ("nand2_1_power_2x2") {
          values ("0.0011, 0.0021", \
            "0.0031, 0.0041") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("nand2_1_2x2") {
          values ("0.0187, 1.485", \
            "0.11, 1.65") ;
        }
        rise_transition ("nand2_1_2x2") {
          values ("0.0121, 2.09", \
            "0.22, 2.2") ;
        }
        cell_fall ("nand2_1_2x2") {
          values ("0.011, 0.649", \
            "0.099, 0.77") ;
        }
        fall_transition ("nand2_1_2x2") {
          values ("0.00495, 0.847", \
            "0.11, 0.88") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power ("nand2_1_power_2x2") {
          values ("0.001, 0.002", \
            "0.003, 0.004") ;
        }
        fall_power ("nand2_1_power_2x2") {
          values ("0.0011, 0.0021", \
            "0.0031, 0.0041") ;
        }
      }
    }
  }
}
