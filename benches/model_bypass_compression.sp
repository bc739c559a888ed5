bowvane model block in low gain: the off input stage and the bypass under a 2.44 GHz tone at rfin, 0.2 to 1.4 V
* the macro's blocks without the gate coil, gs held high; each level starts again from the
* operating point

.param level=0.2

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held high through a kit inverter
vgsin gsin 0 0
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

xmacro vdd 0 pd gs rfin tank rfout bowvane_macro
* inner nodes through zero-volt sources, so that a run drives and reads them as the deck's own
vg1 g1 xmacro.g1 0
vg2 g2 xmacro.g2 0
vvs4 vs4 xmacro.vs4 0
l2 tank l2m {l2}
rl2 l2m vdd {rl2}
cpadout rfout 0 150f
rload rfout 0 50

vin rfin 0 dc 0 sin(0 {level} 2.44g)

* trapezoidal keeps the tone's amplitude at these steps, as in the function bench
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfin g1 xmacro.xrf.d1 tank g2 xmacro.xrf.bpa xmacro.xrf.bpm vs4 rfout
* 0.2 to 1.4 V in steps of 0.15
foreach number 0 1 2 3 4 5 6 7 8
  alterparam level={0.2+0.15*$number}
  reset
  tran 10p 6.2n 0 10p
  let vin = v(rfin)
  let vg1 = v(g1)
  let vd1 = v(xmacro.xrf.d1)
  let vtank = v(tank)
  let vg2 = v(g2)
  let vba = v(xmacro.xrf.bpa)
  let vbm = v(xmacro.xrf.bpm)
  let vs4 = v(vs4)
  let vout = v(rfout)
  wrdata bypass_compression_$number vin vg1 vd1 vtank vg2 vba vbm vs4 vout
end
.endc
.end
