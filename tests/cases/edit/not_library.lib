/* a cell group alone, with no library around it */
cell ("sky130_fd_sc_hd__inv_1") {
  area : 3.75 ;
}
