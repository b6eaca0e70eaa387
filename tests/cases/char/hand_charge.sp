gorse-scale hand check of the input charge of {cell}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

vvpwr vpwr 0 {supply}
vvpb vpb 0 {supply}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 {start} 0 {end} {supply})
cload y 0 {load}
xdut a vgnd vnb vpb vpwr y {cell}

.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata {data} i(va)
quit
.endc
.end
