bowvane two-tone: 2.435 and 2.445 GHz, -60 to -48 dBm a tone, through 50 ohm into 50 ohm, pd held low
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

* the two tones in series behind 50 ohm, set by the control loop
vtone1 source middle sin(0 0 2.435g)
vtone2 middle 0 sin(0 0 2.445g)
rsource source rfin 50
cpadin rfin 0 150f
xdut vdd 0 pd gs rfin rfout bowvane
cpadout rfout 0 150f
rload rfout 0 50

* trapezoidal, which keeps a tone's amplitude where gear damps it
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfout source
set first = 2.435e9
set second = 2.445e9

* every product of the tones repeats in 200 ns, their common 5 MHz; the run goes 50 ps past
* the window so that the last step's rounding cannot cut it
set settle = 20e-9
set window = 200e-9
let stop = $settle + $window + 50e-12

* from the operating point at each level
foreach index 1 2 3 4
  let level = -64 + 4*$index
  let amplitude = sqrt(8*50*1e-3*10^(level/10))
  alter @vtone1[sin] = [ 0 $&amplitude $first ]
  alter @vtone2[sin] = [ 0 $&amplitude $second ]
  tran 10p $&stop 0 10p
  let vout = v(rfout)
  let vsrc = v(source)
  wrdata twotone_{$index}.txt vout vsrc
  destroy all
end

echo "first = $first" > twotone.txt
echo "second = $second" >> twotone.txt
echo "t0 = $settle" >> twotone.txt
echo "window = $window" >> twotone.txt
echo "runs = $index" >> twotone.txt
.endc
.end
