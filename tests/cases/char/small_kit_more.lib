library ("gorse_small_kit_more") {
  technology ("cmos") ;
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1nW" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1.0000000000, "pf") ;
  default_operating_conditions : "tt_025C_1v80" ;
  voltage_map ("VGND", 0.0) ;
  voltage_map ("VNB", 0.0) ;
  voltage_map ("VPB", 1.8) ;
  voltage_map ("VPWR", 1.8) ;
  input_threshold_pct_fall : 50.000000000 ;
  input_threshold_pct_rise : 50.000000000 ;
  output_threshold_pct_fall : 50.000000000 ;
  output_threshold_pct_rise : 50.000000000 ;
  slew_derate_from_library : 1.0000000000 ;
  slew_lower_threshold_pct_fall : 20.000000000 ;
  slew_lower_threshold_pct_rise : 20.000000000 ;
  slew_upper_threshold_pct_fall : 80.000000000 ;
  slew_upper_threshold_pct_rise : 80.000000000 ;
  nom_process : 1.0000000000 ;
  nom_temperature : 25.000000000 ;
  nom_voltage : 1.8000000000 ;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8000000000 ;
    process : 1.0000000000 ;
    temperature : 25.000000000 ;
    tree_type : "balanced_tree" ;
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536000000 ;
    cell_footprint : "sky130_fd_sc_hd__nand2" ;
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      related_bias_pin : "VNB" ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
      physical_connection : "device_layer" ;
      voltage_name : "VNB" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
      physical_connection : "device_layer" ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      related_bias_pin : "VPB" ;
      voltage_name : "VPWR" ;
    }
    pin ("A") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("B") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "(!A) | (!B)" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.014400000 ;
    cell_footprint : "sky130_fd_sc_hd__buf" ;
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      related_bias_pin : "VNB" ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
      physical_connection : "device_layer" ;
      voltage_name : "VNB" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
      physical_connection : "device_layer" ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      related_bias_pin : "VPB" ;
      voltage_name : "VPWR" ;
    }
    pin ("A") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("X") {
      direction : "output" ;
      function : "(A)" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
  }
  cell ("sky130_fd_sc_hd__fa_1") {
    area : 20.019200000 ;
    cell_footprint : "sky130_fd_sc_hd__fa" ;
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      related_bias_pin : "VNB" ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
      physical_connection : "device_layer" ;
      voltage_name : "VNB" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
      physical_connection : "device_layer" ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      related_bias_pin : "VPB" ;
      voltage_name : "VPWR" ;
    }
    pin ("A") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("B") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("CIN") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("COUT") {
      direction : "output" ;
      function : "(A&B) | (A&CIN) | (B&CIN)" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("SUM") {
      direction : "output" ;
      function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
  }
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 16.265600000 ;
    cell_footprint : "sky130_fd_sc_hd__ebufn" ;
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      related_bias_pin : "VNB" ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
      physical_connection : "device_layer" ;
      voltage_name : "VNB" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
      physical_connection : "device_layer" ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      related_bias_pin : "VPB" ;
      voltage_name : "VPWR" ;
    }
    pin ("A") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("TE_B") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("Z") {
      direction : "output" ;
      function : "(A)" ;
      three_state : "(TE_B)" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
  }
}
