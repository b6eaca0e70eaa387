gorse-scale hand check of the supply energy of {cell} as TE_B turns Z on and off with A high
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

* one copy of the cell on its own supplies for each edge, each with its own run below
vvpwr1 vpwr1 0 {supply}
vvpb1 vpb1 0 {supply}
va1 a1 0 dc {supply}
vte_b1 te_b1 0 pwl(0 {supply} {on_start} {supply} {on_end} 0)
cload1 z1 0 {load}
x1 a1 te_b1 0 0 vpb1 vpwr1 z1 {cell}

* z1 free at the DC point, held at 0 V from one settling time, let go one before the edge over the
* fastest ramp
vhold hold 0 pwl(0 0 {close} 0 {closed} 1 {release} 1 {open} 0)
.model clamp sw vt=0.5 vh=0 ron=1 roff=1e15
shold z1 0 hold 0 clamp

* no pull on z2, so it keeps its level once off
vvpwr2 vpwr2 0 {supply}
vvpb2 vpb2 0 {supply}
va2 a2 0 dc {supply}
vte_b2 te_b2 0 pwl(0 0 {off_start} 0 {off_end} {supply})
cload2 z2 0 {load}
x2 a2 te_b2 0 0 vpb2 vpwr2 z2 {cell}

.control
set num_threads=1
set wr_singlescale
tran {on_step} {on_stop} 0 {on_step}
wrdata {on_data} i(vvpwr1) i(vvpb1) v(z1)
tran {off_step} {off_stop} 0 {off_step}
wrdata {off_data} i(vvpwr2) i(vvpb2) v(z2)
quit
.endc
.end
