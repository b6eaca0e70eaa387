gorse-scale hand check of the leakage of {cell}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

vvpwr vpwr 0 {supply}
vvpb vpb 0 {supply}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 dc 0
xdut a vgnd vnb vpb vpwr y {cell}

.control
set num_threads=1
op
let ipwr = i(vvpwr)
let ipb = i(vvpb)
let ia = i(va)
let level = v(a)
echo hand 1 $&ipwr $&ipb $&ia $&level
destroy all
alter va dc={supply}
op
let ipwr = i(vvpwr)
let ipb = i(vvpb)
let ia = i(va)
let level = v(a)
echo hand 2 $&ipwr $&ipb $&ia $&level
destroy all
quit
.endc
.end
