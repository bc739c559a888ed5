bowvane power-down current with gs high, pd raised after low-gain operation
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* pd low, then high from 0.5 us
vpdin pdin 0 pwl(0 {vdd} 500n {vdd} 501n 0)
xpd pdin 0 0 vdrive vdrive pd sky130_fd_sc_hd__inv_1

* gs held high through a kit inverter
vgsin gsin 0 0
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
tran 20n 5u
meas tran iawake avg i(vdd) from=300n to=500n
meas tran ioff avg i(vdd) from=4.5u to=5u
let ipd_ua = -ioff*1e6
let iawake_ma = -iawake*1e3
echo "iawake_ma = $&iawake_ma"
echo "ipd_ua = $&ipd_ua"
.endc
.end
