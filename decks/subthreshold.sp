gorse-scale weak-law device at {temperature} C
.temp {temperature}
.param vt={vt} n={n} i0={i0} phi={phi}
.option reltol=1e-7 abstol=1e-22

vg g 0 0
vd d 0 {vds}
* equation 3 of the paper with its drain term, as a current out of the drain source
b1 d 0 i = i0*exp((v(g) - vt)/(n*phi))*(1 - exp(-v(d)/phi))

.control
dc vg {start} {stop} {step}
let current = -i(vd)
{points}
quit
.endc
.end
