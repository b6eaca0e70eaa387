/* A one-cell library written for tests/states.test: mux2i_2's A1 to Y rise with A0 high kept in the
   parent group and A0 low split off, on a 2 by 2 template whose corners all differ */
library ("gorse_states_case") {
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1.0000000000, "pf") ;
  lu_table_template ("case_2x2") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.907") ;
    index_2 ("0.0001, 0.00079") ;
  }
  cell ("sky130_fd_sc_hd__mux2i_2") {
    pin ("A0") {
      direction : "input" ;
    }
    pin ("A1") {
      direction : "input" ;
    }
    pin ("S") {
      direction : "input" ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "(!A0&!S) | (!A1&S)" ;
      timing () {
        related_pin : "A1" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "A0&S" ;
        cell_rise ("case_2x2") {
          values ("0.11, 0.132", "0.287, 0.305") ;
        }
        rise_transition ("case_2x2") {
          values ("0.061, 0.088", "0.147, 0.162") ;
        }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "!A0&S" ;
        cell_rise ("case_2x2") {
          values ("0.095, 0.112", "0.23, 0.251") ;
        }
        rise_transition ("case_2x2") {
          values ("0.06, 0.087", "0.199, 0.16") ;
        }
      }
    }
  }
}
