library ("gorse_small_kit_stack") {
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
  cell ("sky130_fd_sc_hd__nor3_1") {
    area : 5.0048000000 ;
    cell_footprint : "sky130_fd_sc_hd__nor3" ;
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
    pin ("C") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "(!A&!B&!C)" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
  }
  cell ("sky130_fd_sc_hd__mux2i_2") {
    area : 13.763200000 ;
    cell_footprint : "sky130_fd_sc_hd__mux2i" ;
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
    pin ("A0") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("A1") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("S") {
      direction : "input" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "(!A0&!S) | (!A1&S)" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
  }
}
