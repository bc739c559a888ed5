bowvane trim loop of m1's bias, voltage then current injected at the trim device's gate
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

.param loop_vz=1 loop_iz=0

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

rsource source rfin 50
vsource source 0 0
cpadin rfin 0 150f
xdut vdd 0 pd gs rfin rfout bowvane
cpadout rfout 0 150f
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100 10g
let va = v(xdut.xmacro.xbias.trim)
let vb = v(xdut.xmacro.xbias.trim_gate)
let ia = v(xdut.xmacro.xbias.trim_sense) - v(xdut.xmacro.xbias.trim)
wrdata loop_v.txt va vb ia
alterparam loop_vz=0
alterparam loop_iz=1
reset
ac dec 20 100 10g
let va = v(xdut.xmacro.xbias.trim)
let vb = v(xdut.xmacro.xbias.trim_gate)
let ia = v(xdut.xmacro.xbias.trim_sense) - v(xdut.xmacro.xbias.trim)
wrdata loop_i.txt va vb ia
.endc
.end
