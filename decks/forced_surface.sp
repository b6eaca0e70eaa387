gorse-scale forced current surface of {cell} at {corner}
{models}
.include "{netlist}"
.temp {temperature}
.option {options}
.param vdd={supply}

* the forced copy has supplies of its own, so that a forcing source's current enters no other supply
vforced_vpwr forced_vpwr 0 {vdd}
vforced_vpb forced_vpb 0 {vdd}
vforced_vgnd forced_vgnd 0 0
vforced_vnb forced_vnb 0 0
{inputs}
{forced}
xforced {ports} {cell}_forced

.control
set wr_singlescale
{points}
quit
.endc
.end
