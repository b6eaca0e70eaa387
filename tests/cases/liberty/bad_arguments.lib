library ("bad_arguments") {
  capacitive_load_unit (1 "pf") ;
}
