bowvane gain step: gs rising into low gain, then falling back to high gain
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* pd falls at 100 ns through a kit inverter
vpdin pdin 0 pwl(0 0 100n 0 101n {vdd})
xpd pdin 0 0 vdrive vdrive pd sky130_fd_sc_hd__inv_1

* gs through a kit inverter: high from 1.5 us, low again from 3.0 us
vgsin gsin 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 3.0u 0 3.001u {vdd})
xgs gsin 0 0 vdrive vdrive gs sky130_fd_sc_hd__inv_1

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
save vdd#branch gs xdut.xmacro.g1
tran 10n 4.5u
let idd = -i(vdd)
let g1 = v(xdut.xmacro.g1)
let gs = v(gs)
wrdata gain_step.txt idd g1 gs
.endc
.end
