library ("stray_token") {
  cell ("inv") {
    area : 3.75 ;
    , pin ("A") {
      direction : "input" ;
    }
  }
}
