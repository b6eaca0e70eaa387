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
set wr_singlescale
tran {step} {stop} 0 {step}
wrdata {data} i(vvpwr1) i(vvpb1) i(vvpwr2) i(vvpb2) i(vvpwr3) i(vvpb3) i(vvpwr4) i(vvpb4) v(cout1) v(sum1) v(cout2) v(sum2) v(cout3) v(sum3) v(cout4) v(sum4)
quit
.endc
.end
