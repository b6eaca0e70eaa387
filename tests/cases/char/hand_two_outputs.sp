gorse-scale hand check of the supply energy of {cell} on edges of A that switch both COUT and SUM
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

vhigh high 0 {supply}

* one copy on its own supplies for each edge and state: A falls in copies 1 and 2, rises in 3 and 4,
* with B low and CIN high in 1 and 3, B high and CIN low in 2 and 4
vvpwr1 vpwr1 0 {supply}
vvpb1 vpb1 0 {supply}
va1 a1 0 pwl(0 {supply} {start} {supply} {end} 0)
x1 a1 0 high 0 0 vpb1 vpwr1 cout1 sum1 {cell}

vvpwr2 vpwr2 0 {supply}
vvpb2 vpb2 0 {supply}
va2 a2 0 pwl(0 {supply} {start} {supply} {end} 0)
x2 a2 high 0 0 0 vpb2 vpwr2 cout2 sum2 {cell}

vvpwr3 vpwr3 0 {supply}
vvpb3 vpb3 0 {supply}
va3 a3 0 pwl(0 0 {start} 0 {end} {supply})
x3 a3 0 high 0 0 vpb3 vpwr3 cout3 sum3 {cell}

vvpwr4 vpwr4 0 {supply}
vvpb4 vpb4 0 {supply}
va4 a4 0 pwl(0 0 {start} 0 {end} {supply})
x4 a4 high 0 0 0 vpb4 vpwr4 cout4 sum4 {cell}

ccout1 cout1 0 {load}
csum1 sum1 0 {load}
ccout2 cout2 0 {load}
csum2 sum2 0 {load}
ccout3 cout3 0 {load}
csum3 sum3 0 {load}
ccout4 cout4 0 {load}
csum4 sum4 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran tin_fall when v(a1)={middle} fall=1
meas tran tin_rise when v(a3)={middle} rise=1
meas tran q1 integ i(vvpwr1) from=0 to={stop}
meas tran q2 integ i(vvpwr2) from=0 to={stop}
meas tran q3 integ i(vvpwr3) from=0 to={stop}
meas tran q4 integ i(vvpwr4) from=0 to={stop}
meas tran w1 integ i(vvpb1) from=0 to={stop}
meas tran w2 integ i(vvpb2) from=0 to={stop}
meas tran w3 integ i(vvpb3) from=0 to={stop}
meas tran w4 integ i(vvpb4) from=0 to={stop}
let last = length(time) - 1
let p1_start = -{supply} * (i(vvpwr1)[0] + i(vvpb1)[0])
let p2_start = -{supply} * (i(vvpwr2)[0] + i(vvpb2)[0])
let p3_start = -{supply} * (i(vvpwr3)[0] + i(vvpb3)[0])
let p4_start = -{supply} * (i(vvpwr4)[0] + i(vvpb4)[0])
let p1_end = -{supply} * (i(vvpwr1)[last] + i(vvpb1)[last])
let p2_end = -{supply} * (i(vvpwr2)[last] + i(vvpb2)[last])
let p3_end = -{supply} * (i(vvpwr3)[last] + i(vvpb3)[last])
let p4_end = -{supply} * (i(vvpwr4)[last] + i(vvpb4)[last])
let e1 = -{supply} * (q1 + w1) - p1_start * tin_fall - p1_end * ({stop} - tin_fall)
let e2 = -{supply} * (q2 + w2) - p2_start * tin_fall - p2_end * ({stop} - tin_fall)
let e3 = -{supply} * (q3 + w3) - p3_start * tin_rise - p3_end * ({stop} - tin_rise)
let e4 = -{supply} * (q4 + w4) - p4_start * tin_rise - p4_end * ({stop} - tin_rise)
let cout_fall = max(v(cout1)[last], v(cout2)[last])
let sum_rise = min(v(sum1)[last], v(sum2)[last])
let cout_rise = min(v(cout3)[last], v(cout4)[last])
let sum_fall = max(v(sum3)[last], v(sum4)[last])
print e1
print e2
print e3
print e4
print cout_fall
print sum_rise
print cout_rise
print sum_fall
quit
.endc
.end
