bowvane model blocks in low gain: the bypass and the off amplifier, driven at rfin, at the tank and at rfout
* the macro's blocks without its two coils, gs held high; the tank coil comes back as the
* bench's own l2 so that the off input stage keeps its load

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held high through a kit inverter
vgsin gsin 0 0
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

xmacro vdd 0 pd gs rfin tank rfout bowvane_macro
* inner nodes through zero-volt sources, so that a run drives and reads them as the deck's own
vg1 g1 xmacro.g1 0
vg2 g2 xmacro.g2 0
vvs4 vs4 xmacro.vs4 0

* tank coil with a probe of its current
l2 tank l2m {l2}
rl2 l2m l2p {rl2}
vl2 l2p vdd 0

* output pad and port
cpadout rfout 0 150f
rload rfout 0 50

* drives
vin rfin 0 dc 0 ac 1
itank 0 tank dc 0 ac 0
iout 0 rfout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vdd)
echo "ilow = $&idd" > bypass_op.txt

* from rfin
ac lin 15 2.30g 2.58g
let iin = -i(vin)
let il2 = i(vl2)
let vd1 = v(xmacro.xrf.d1)
let vd2 = v(xmacro.xrf.d2)
let vba = v(xmacro.xrf.bpa)
let vbm = v(xmacro.xrf.bpm)
wrdata bypass_input.txt v(rfin) v(g1) vd1 v(tank) v(g2) vd2 v(vs4) vba vbm v(rfout) iin il2

* from the tank
alter vin acmag=0
alter itank acmag=1m
ac lin 15 2.30g 2.58g
let iin = -i(vin)
let il2 = i(vl2)
let vd1 = v(xmacro.xrf.d1)
let vd2 = v(xmacro.xrf.d2)
let vba = v(xmacro.xrf.bpa)
let vbm = v(xmacro.xrf.bpm)
wrdata bypass_tank.txt v(rfin) v(g1) vd1 v(tank) v(g2) vd2 v(vs4) vba vbm v(rfout) iin il2

* from rfout
alter itank acmag=0
alter iout acmag=1m
ac lin 15 2.30g 2.58g
let iin = -i(vin)
let il2 = i(vl2)
let vd1 = v(xmacro.xrf.d1)
let vd2 = v(xmacro.xrf.d2)
let vba = v(xmacro.xrf.bpa)
let vbm = v(xmacro.xrf.bpm)
wrdata bypass_output.txt v(rfin) v(g1) vd1 v(tank) v(g2) vd2 v(vs4) vba vbm v(rfout) iin il2
.endc
.end
