bowvane compression in low gain: a 2.44 GHz tone at -40 dBm, then at -10 dBm, through 50 ohm into 50 ohm, pd held low, gs held high
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held high through a kit inverter
vgsin gsin 0 0
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

* the tone behind 50 ohm, set by the control loop
vsource source 0 sin(0 0 2.44g)
rsource source rfin 50
cpadin rfin 0 150f
xdut vdd 0 pd gs rfin rfout bowvane
cpadout rfout 0 150f
rload rfout 0 50

* gear's damping takes about 0.3 dB off a tone at these time steps, trapezoidal keeps it
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfout source xdut.xmacro.g1 xdut.xmacro.xrf.d1
set frequency = 2.44e9

* the operating point is the settled low-gain state, and the gain settles within 2 ns of the
* tone's start, so 20 periods follow 4 ns; the run goes 50 ps past the window so that the
* last step's rounding cannot cut it
set settle = 4e-9
set periods = 20
let stop = $settle + $periods/$frequency + 50e-12

* -40 dBm, then -10 dBm, each from the operating point
foreach index 1 2
  let level = -70 + 30*$index
  let amplitude = sqrt(8*50*1e-3*10^(level/10))
  alter @vsource[sin] = [ 0 $&amplitude $frequency ]
  tran 10p $&stop 0 10p
  let vout = v(rfout)
  let vsrc = v(source)
  let vg1 = v(xdut.xmacro.g1)
  let vd1 = v(xdut.xmacro.xrf.d1)
  wrdata compression_low_{$index}.txt vout vsrc vg1 vd1
  destroy all
end

echo "frequency = $frequency" > compression_low.txt
echo "t0 = $settle" >> compression_low.txt
echo "periods = $periods" >> compression_low.txt
echo "runs = $index" >> compression_low.txt
.endc
.end
