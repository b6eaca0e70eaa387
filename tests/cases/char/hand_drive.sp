gorse-scale hand check of the pull-down drive of {cell}
.lib "{models}" {section}
.temp {temperature}
.option {options}

vd d 0 {half}
vg g 0 {supply}
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.control
set num_threads=1
op
let id = -i(vd)
echo hand 1 $&id
quit
.endc
.end
