gorse-scale hand check of the supply energy of {cell} with its output falling and rising
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

* one copy of the cell on its own supplies for each edge
vvpwr1 vpwr1 0 {supply}
vvpb1 vpb1 0 {supply}
va1 a1 0 pwl(0 0 {start} 0 {end} {supply})
cload1 y1 0 {load}
x1 a1 0 0 vpb1 vpwr1 y1 {cell}

vvpwr2 vpwr2 0 {supply}
vvpb2 vpb2 0 {supply}
va2 a2 0 pwl(0 {supply} {start} {supply} {end} 0)
cload2 y2 0 {load}
x2 a2 0 0 vpb2 vpwr2 y2 {cell}

.control
set num_threads=1
set wr_singlescale
tran {step} {stop} 0 {step}
wrdata {data} i(vvpwr1) i(vvpb1) i(vvpwr2) i(vvpb2) v(y1) v(y2)
quit
.endc
.end
