gorse-scale hand check of the charge into Z of {cell} with its driver off
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

vvpwr vpwr 0 {supply}
vvgnd vgnd 0 0
vte_b te_b 0 dc {supply}
va0 a0 0 dc 0
va1 a1 0 dc {supply}

* z driven by a ramp in both states of A, rising and falling
vz0r z0r 0 pwl(0 0 {start} 0 {end} {supply})
vz1r z1r 0 pwl(0 0 {start} 0 {end} {supply})
vz0f z0f 0 pwl(0 {supply} {start} {supply} {end} 0)
vz1f z1f 0 pwl(0 {supply} {start} {supply} {end} 0)
x0r a0 te_b vgnd vgnd vpwr vpwr z0r {cell}
x1r a1 te_b vgnd vgnd vpwr vpwr z1r {cell}
x0f a0 te_b vgnd vgnd vpwr vpwr z0f {cell}
x1f a1 te_b vgnd vgnd vpwr vpwr z1f {cell}

.control
set num_threads=1
set wr_singlescale
tran {step} {stop} 0 {step}
wrdata {data} i(vz0r) i(vz1r) i(vz0f) i(vz1f)
quit
.endc
.end
