bowvane model: s-parameters of the fitted model with the macro's coils, 2.0 to 2.8 GHz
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
set wr_singlescale
set wr_vecnames
* 20 MHz steps put five points in 2.40 to 2.48 GHz
sp lin 41 2.0g 2.8g
wrs2p model_sp.s2p
.endc
.end
