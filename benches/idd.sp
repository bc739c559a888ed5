bowvane supply current with pd low
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdrive vdrive pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdrive vdrive gs sky130_fd_sc_hd__inv_1

rsource source rfin 50
vsource source 0 0
cpadin rfin 0 150f
xdut vdd 0 pd gs rfin rfout bowvane
cpadout rfout 0 150f
rload rfout 0 50

.control
set num_threads=1
save vdd#branch
tran 20n 2u
meas tran iavg avg i(vdd) from=1.5u to=2u
let idd_ma = -iavg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
