library ("extra_brace_inside") {
  cell ("inv") {
    area : 3.75 ;
    }
  }
  cell ("buf") {
    area : 3.75 ;
  }
}
