bowvane s-parameters, 0.1 to 20 GHz, then the operating point
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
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
let vd2 = v(xdut.xmacro.xrf.d2)
let vds5 = v(xdut.xmacro.vs4)
let vrb_mv = 1e3*(v(xdut.xmacro.xref.nrb) - v(xdut.xmacro.xref.nrbs))
let vds_unit = v(xdut.xmacro.xref.xa)
let vds_k = v(xdut.xmacro.xref.xb) - v(xdut.xmacro.xref.nrb)
let vpg = v(xdut.xmacro.xref.pg)
let idd_ma = -1e3*i(vdd)
echo "vd2 = $&vd2" > op.txt
echo "vds5 = $&vds5" >> op.txt
echo "vrb_mv = $&vrb_mv" >> op.txt
echo "vds_unit = $&vds_unit" >> op.txt
echo "vds_k = $&vds_k" >> op.txt
echo "vpg = $&vpg" >> op.txt
echo "idd_ma = $&idd_ma" >> op.txt
.endc
.end
