bowvane function: wake from pd, then a -30 dBm tone at 2.44 GHz through 50 ohm into 50 ohm
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* pd falls at 100 ns through a kit inverter
vpdin pdin 0 pwl(0 0 100n 0 101n {vdd})
xpd pdin 0 0 vdrive vdrive pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdrive vdrive gs sky130_fd_sc_hd__inv_1

* 20 mV open-circuit is -30 dBm available from 50 ohm, starting after the wake
vsource source 0 sin(0 20m 2.44g 1.1u)
rsource source rfin 50
cpadin rfin 0 150f
xdut vdd 0 pd gs rfin rfout bowvane
cpadout rfout 0 150f
rload rfout 0 50

* gear's damping takes about 0.3 dB off a tone at these time steps, trapezoidal keeps it
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfout source xdut.xmacro.xrf.d1 xdut.xmacro.xrf.s1
tran 10n 1.182u
let vout = v(rfout)
let vsrc = v(source)
let vds1 = v(xdut.xmacro.xrf.d1) - v(xdut.xmacro.xrf.s1)
wrdata function.txt vout vsrc vds1
.endc
.end
