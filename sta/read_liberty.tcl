foreach path $::libs {
  read_liberty $path
}
puts "cells [llength [get_lib_cells */*]]"
