library ("no_value") {
  time_unit : "1ns" ;
  cell ("inv") {
    area : ;
  }
}
