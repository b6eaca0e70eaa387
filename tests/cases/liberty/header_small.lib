library ("nokit_small") {
  time_unit : "1ns" ;
  capacitive_load_unit (1, "pf") ;
  default_operating_conditions : "slow" ;
  default_wire_load : "Small" ;
  default_wire_load_mode : top ;
  default_wire_load_area : 0 ;
  default_wire_load_capacitance : 0 ;
  default_wire_load_resistance : 0 ;
  default_max_transition : 1.5 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  voltage_map ("VPWR", 1.8) ;
  voltage_map ("VGND", 0.0) ;
  voltage_map ("VPB", 1.80) ;
  operating_conditions ("fast") {
    voltage : 1.95 ;
    process : 0.5 ;
    temperature : -40 ;
    tree_type : "best_case_tree" ;
  }
  operating_conditions ("slow") {
    voltage : 1.6 ;
    process : 2 ;
    temperature : 100 ;
    tree_type : "worst_case_tree" ;
  }
  wire_load ("Small") {
    capacitance : 1 ;
  }
  wire_load_selection ("area") {
    wire_load_from_area (0, 100, "Small") ;
  }
  power_lut_template ("power_inputs_1") {
    variable_1 : "input_transition_time" ;
    index_1 ("1, 2") ;
  }
  lu_table_template ("del_1_2_2") {
    variable_1 : "input_net_transition" ;
    index_1 ("1, 2") ;
  }
  lu_table_template ("waveform") {
    variable_1 : "input_net_transition" ;
    variable_2 : "normalized_voltage" ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  normalized_driver_waveform ("waveform") {
    index_1 ("0.01, 1.5") ;
    index_2 ("0, 1") ;
    values ("0, 0.01", "0, 1.5") ;
  }
  cell ("nokit_inv") {
    area : 3.75 ;
  }
}
