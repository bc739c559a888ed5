bowvane wake-up, worst of a clean wake and wakes after two pd-high pulses
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

.param tfall=100n tpulse=10u wpulse=20n

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* pd through a kit inverter: high, falls at tfall, then one pd-high pulse
vpdin pdin 0 pwl(0 0 {tfall} 0 {tfall+1n} {vdd} {tpulse} {vdd} {tpulse+1n} 0
+ {tpulse+wpulse} 0 {tpulse+wpulse+1n} {vdd})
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
set wr_singlescale
set wr_vecnames
save vdd#branch pd xdut.xmacro.g1

* clean wake
tran 10n 3.4u
let idd = -i(vdd)
let g1 = v(xdut.xmacro.g1)
let pd = v(pd)
wrdata wake_1.txt idd g1 pd

* 20 ns glitch once awake
alterparam tpulse=1.3u
alterparam wpulse=20n
reset
tran 10n 3.4u
let idd = -i(vdd)
let g1 = v(xdut.xmacro.g1)
let pd = v(pd)
wrdata wake_2.txt idd g1 pd

* pulse of half the one-shot's width
alterparam wpulse=150n
reset
tran 10n 3.4u
let idd = -i(vdd)
let g1 = v(xdut.xmacro.g1)
let pd = v(pd)
wrdata wake_3.txt idd g1 pd
.endc
.end
