gorse-scale hand check of the enable and disable arcs of {cell}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option {options}

vvpwr vpwr 0 {supply}
vvgnd vgnd 0 0

* disables, with z pulled from the data's rail toward the other
vteoff teoff 0 pwl(0 0 {start} 0 {end} {supply})
va0 a0 0 dc 0
va1 a1 0 dc {supply}
xd0 a0 teoff vgnd vgnd vpwr vpwr zd0 {cell}
xd1 a1 teoff vgnd vgnd vpwr vpwr zd1 {cell}
cd0 zd0 0 {load}
cd1 zd1 0 {load}
rd0 zd0 vpwr 50k
rd1 zd1 vgnd 50k

* z is sampled at the start of the edge, because .meas cannot take a measured value as
* the level that the disable is timed to
vsample sample 0 pwl(0 1 {start} 1 {sampled} 0)
.model track sw vt=0.5 vh=0 ron=1 roff=1e15
ebd0 bd0 0 zd0 0 1
ebd1 bd1 0 zd1 0 1
ssd0 bd0 sd0 sample 0 track
ssd1 bd1 sd1 sample 0 track
csd0 sd0 0 1p
csd1 sd1 0 1p
bmark0 mark0 0 v=v(sd0)+{tenth}
bmark1 mark1 0 v=v(sd1)-{tenth}

* enables, with z free at the DC point, then held at the other rail until just before te_b falls
vteon1 teon1 0 pwl(0 {supply} {start1} {supply} {end1} 0)
vteon0 teon0 0 pwl(0 {supply} {start0} {supply} {end0} 0)
vhold1 hold1 0 pwl(0 0 {close1} 0 {closed1} 1 {release1} 1 {open1} 0)
vhold0 hold0 0 pwl(0 0 {close0} 0 {closed0} 1 {release0} 1 {open0} 0)
.model clamp sw vt=0.5 vh=0 ron=1 roff=1e15
xe1 a1 teon1 vgnd vgnd vpwr vpwr ze1 {cell}
xe0 a0 teon0 vgnd vgnd vpwr vpwr ze0 {cell}
ce1 ze1 0 {load}
ce0 ze0 0 {load}
se1 ze1 vgnd hold1 0 clamp
se0 ze0 vpwr hold0 0 clamp

.tran {tstep} {stop} 0 {tstep}

.meas tran toff when v(teoff)={middle} rise=1
.meas tran ton1 when v(teon1)={middle} fall=1
.meas tran ton0 when v(teon0)={middle} fall=1
.meas tran zd0_start find v(zd0) at={start}
.meas tran zd1_start find v(zd1) at={start}
.meas tran zd0_mark when v(zd0)=v(mark0) cross=1 td={start}
.meas tran zd1_mark when v(zd1)=v(mark1) cross=1 td={start}
.meas tran zd0_low when v(zd0)={lower} rise=1 td={start}
.meas tran zd0_high when v(zd0)={upper} rise=1 td={start}
.meas tran zd1_high when v(zd1)={upper} fall=1 td={start}
.meas tran zd1_low when v(zd1)={lower} fall=1 td={start}
.meas tran ze1_middle when v(ze1)={middle} rise=1 td={start1}
.meas tran ze0_middle when v(ze0)={middle} fall=1 td={start0}
.meas tran ze1_low when v(ze1)={lower} rise=1 td={start1}
.meas tran ze1_high when v(ze1)={upper} rise=1 td={start1}
.meas tran ze0_high when v(ze0)={upper} fall=1 td={start0}
.meas tran ze0_low when v(ze0)={lower} fall=1 td={start0}
.end
