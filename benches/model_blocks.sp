bowvane model blocks: input stage with its real load, gain stage with the follower
* the macro's blocks without its two coils; the tank coil comes back as the bench's
* own l2 so that m1 keeps its load, and each run drives one node

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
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
igain 0 g2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vd1 = v(xmacro.xrf.d1)
let id1 = i(vl2)
let idd = -i(vdd)
echo "vd1 = $&vd1" > blocks_op.txt
echo "id1 = $&id1" >> blocks_op.txt
echo "idd = $&idd" >> blocks_op.txt

* input stage from rfin
ac lin 15 2.30g 2.58g
let iin = -i(vin)
let il2 = i(vl2)
let vd1 = v(xmacro.xrf.d1)
let vd2 = v(xmacro.xrf.d2)
wrdata blocks_input.txt v(rfin) v(g1) vd1 v(tank) v(g2) vd2 v(vs4) v(rfout) iin il2

* input stage from the tank
alter vin acmag=0
alter itank acmag=1m
ac lin 15 2.30g 2.58g
let iin = -i(vin)
let il2 = i(vl2)
let vd1 = v(xmacro.xrf.d1)
let vd2 = v(xmacro.xrf.d2)
wrdata blocks_tank.txt v(rfin) v(g1) vd1 v(tank) v(g2) vd2 v(vs4) v(rfout) iin il2

* gain stage and follower from g2
alter itank acmag=0
alter igain acmag=1m
ac lin 15 2.30g 2.58g
let iin = -i(vin)
let il2 = i(vl2)
let vd1 = v(xmacro.xrf.d1)
let vd2 = v(xmacro.xrf.d2)
wrdata blocks_gain.txt v(rfin) v(g1) vd1 v(tank) v(g2) vd2 v(vs4) v(rfout) iin il2
.endc
.end
