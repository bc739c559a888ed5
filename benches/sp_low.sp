bowvane s-parameters in low gain, 0.1 to 20 GHz, then the supply current
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held high through a kit inverter
vgsin gsin 0 0
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

* 50 ohm ports with 150 fF pads
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cpadin rfin 0 150f
xdut vdd 0 pd gs rfin rfout bowvane
cpadout rfout 0 150f
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
* 20 MHz steps put five points in 2.40 to 2.48 GHz
sp lin 996 100meg 20g
wrs2p sp.s2p
op
let idd_ma = -1e3*i(vdd)
let vg1 = v(xdut.xmacro.g1)
echo "idd_ma = $&idd_ma" > op.txt
echo "vg1 = $&vg1" >> op.txt
.endc
.end
