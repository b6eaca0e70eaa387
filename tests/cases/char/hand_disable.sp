gorse-scale hand check of the disable arcs of {cell} at a fixed time step
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

vvpwr vpwr 0 {supply}
vvgnd vgnd 0 0

* z0 driven low and pulled toward vpwr, z1 driven high and pulled toward vgnd, each with its own edge
vte0 te0 0 pwl(0 0 {start} 0 {end0} {supply})
vte1 te1 0 pwl(0 0 {start} 0 {end1} {supply})
va0 a0 0 dc 0
va1 a1 0 dc {supply}
x0 a0 te0 vgnd vgnd vpwr vpwr z0 {cell}
x1 a1 te1 vgnd vgnd vpwr vpwr z1 {cell}
c0 z0 0 {load0}
c1 z1 0 {load1}
r0 z0 vpwr {pull}
r1 z1 vgnd {pull}

* z is sampled at the start of the edge, because .meas cannot take a measured value as
* the level that the disable is timed to
vsample sample 0 pwl(0 1 {start} 1 {sampled} 0)
.model track sw vt=0.5 vh=0 ron=1 roff=1e15
eb0 b0 0 z0 0 1
eb1 b1 0 z1 0 1
ss0 b0 s0 sample 0 track
ss1 b1 s1 sample 0 track
cs0 s0 0 1p
cs1 s1 0 1p
bmark0 mark0 0 v=v(s0)+{tenth}
bmark1 mark1 0 v=v(s1)-{tenth}

.tran {step} {stop} 0 {step}

.meas tran t0 when v(te0)={middle} rise=1
.meas tran t1 when v(te1)={middle} rise=1
.meas tran z0_start find v(z0) at={start}
.meas tran z1_start find v(z1) at={start}
.meas tran z0_mark when v(z0)=v(mark0) cross=1 td={start}
.meas tran z1_mark when v(z1)=v(mark1) cross=1 td={start}
.end
