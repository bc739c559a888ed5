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

xref vdd 0 pd iref bowvane_ref
xbias vdd 0 pd gs iref g1 g2 vs4 vbp vbn bowvane_bias
xrf vdd 0 pd gs rfin g1 tank g2 vs4 vbp vbn rfout bowvane_rf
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
