library ("gorse_garbled") {
  time_unit : "1ns" ;
  cell ("nokit_inv") {
    area : 3.75 ;
    pin ("A") {
      direction : "input" ;
    }
    pin ("Y") (
      direction : "output" ;
    }
  }
}
