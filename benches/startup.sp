bowvane start-up: slow supply ramp with pd low, then a pd wake-up
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

* supply ramps from zero over 20 us
vdd vdd 0 pwl(0 0 20u {vdd})

* pd low from the ramping supply, then high from 35 to 36 us
vpdin pdin 0 pwl(0 0 20u {vdd} 35u {vdd} 35.001u 0 36u 0 36.001u {vdd})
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
save xdut.xmacro.xref.nrb xdut.xmacro.xref.nrbs
* starts from all nodes at zero, as a real power-up does
tran 100n 40u uic
let vrb = v(xdut.xmacro.xref.nrb) - v(xdut.xmacro.xref.nrbs)
meas tran vramp avg vrb from=30u to=34u
meas tran vwake avg vrb from=39u to=40u
let iref_ratio = vramp/vwake
echo "iref_ratio = $&iref_ratio" > startup.txt
.endc
.end
