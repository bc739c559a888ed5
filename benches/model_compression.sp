bowvane model block: compression of the gain stage and follower, a 2.44 GHz current into g2
* the macro's blocks without the gate coil; each level starts again from the operating point
.param level=0.1m

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

xmacro vdd 0 pd gs rfin tank rfout bowvane_macro
* inner nodes through zero-volt sources, so that a run drives and reads them as the deck's own
vg1 g1 xmacro.g1 0
vg2 g2 xmacro.g2 0
vvs4 vs4 xmacro.vs4 0
l2 tank l2m {l2}
rl2 l2m vdd {rl2}
rsource rfin 0 50
cpadout rfout 0 150f
rload rfout 0 50

igain 0 g2 dc 0 sin(0 {level} 2.44g)

* trapezoidal keeps the tone's amplitude at these steps, as in the function bench
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g2 rfout
* 0.1 to 1.5 mA in steps of 1.4
foreach number 0 1 2 3 4 5 6 7 8
  alterparam level={0.1m*1.4**$number}
  reset
  tran 10p 10.1n 0 10p
  let vg2 = v(g2)
  let vout = v(rfout)
  wrdata compression_$number vg2 vout
end
.endc
.end
