gorse-scale current surface of {cell} at {corner}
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
{outputs}
xdut {ports} {cell}

.control
set wr_singlescale
{points}
quit
.endc
.end
