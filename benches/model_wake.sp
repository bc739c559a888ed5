bowvane model block: supply current and m1's gate bias after pd falls
.param tfall=100n

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* pd through a kit inverter: high, then falls at tfall
vpdin pdin 0 pwl(0 0 {tfall} 0 {tfall+1n} {vdd})
xpd pdin 0 0 vdrive vdrive pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdrive vdrive gs sky130_fd_sc_hd__inv_1

xmacro vdd 0 pd gs rfin tank rfout bowvane_macro
* inner nodes through zero-volt sources, so that a run drives and reads them as the deck's own
vg1 g1 xmacro.g1 0
vg2 g2 xmacro.g2 0
vvs4 vs4 xmacro.vs4 0
l2 tank l2m {l2}
rl2 l2m vdd {rl2}
rsource rfin 0 50
cpadout rfout 0 150f
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd#branch pd g1
tran 10n 2.6u
let idd = -i(vdd)
let g1 = v(g1)
let pd = v(pd)
wrdata model_wake.txt idd g1 pd
.endc
.end
