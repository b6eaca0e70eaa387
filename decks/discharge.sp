gorse-scale ideal square-law discharge at vdd {vdd} and vt {vt}
.param vdd={vdd} vt={vt} k={k} cap={capacitance}
.option reltol=1e-7 abstol=1e-18 vntol=1e-9 chgtol=1e-22
.ic v(out)={vdd}

c1 out 0 {cap}
* the gate stands at vdd from time zero: saturated down to vdd - vt, linear below it
b1 out 0 i = v(out) > vdd - vt ? k*(vdd - vt)*(vdd - vt) : k*(2*(vdd - vt)*v(out) - v(out)*v(out))

.control
tran {step} {stop} uic
{points}
quit
.endc
.end
