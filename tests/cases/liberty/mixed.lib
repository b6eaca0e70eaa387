/* attributes and groups interleaved,
   with comments, continuations and missing semicolons */
library (mixed) {
  // a line comment
  delay_model : table_lookup ;
  capacitive_load_unit (1, "pf");
  lu_table_template ("del_2_2") {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1") ;
    index_2("0.001, \
0.01")
  }
  time_unit : "1ns"
  define(def_sim_opt,library,string);
  cell ( "inv" ) {
    area : 3.75 /* um2 */ ;
    pin (A) { direction : input ; capacitance : 0.002 }
    comment : "a // inside a string /* too */";
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise ("del_2_2") {
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
    }
    statetable ("A B", Q) {
      table : "L L : - : H" ;
    }
  }
  voltage_map (VPWR, 1.8) ;
}
