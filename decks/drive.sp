gorse-scale drive of {cell} at {corner}
{models}
.include "{netlist}"
.temp {temperature}
.option {options}
.param vdd={supply}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
{inputs}
{forces}
xdut {ports} {cell}

.control
{points}
quit
.endc
.end
