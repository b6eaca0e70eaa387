library ("unterminated_comment") {
  time_unit : "1ns" ;
  /* this comment is never closed
  cell ("inv") {
    area : 3.75 ;
  }
}
