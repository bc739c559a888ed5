bowvane compression: a 2.44 GHz tone from -50 to -22 dBm through 50 ohm into 50 ohm, pd held low
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

* the tone behind 50 ohm, set by the control loop
vsource source 0 sin(0 0 2.44g)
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
set frequency = 2.44e9

* 20 periods of the tone after the settling, and 50 ps more so that the last step's rounding
* cannot cut them; at tt up to -20 dBm the gain settles to 0.01 dB within 30 ns
set settle = 30e-9
set periods = 20
let stop = $settle + $periods/$frequency + 50e-12

* 1 dB steps from the operating point
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let level = -51 + $index
  let amplitude = sqrt(8*50*1e-3*10^(level/10))
  alter @vsource[sin] = [ 0 $&amplitude $frequency ]
  tran 10p $&stop 0 10p
  let vout = v(rfout)
  let vsrc = v(source)
  wrdata compression_{$index}.txt vout vsrc
  destroy all
end

echo "frequency = $frequency" > compression.txt
echo "t0 = $settle" >> compression.txt
echo "periods = $periods" >> compression.txt
echo "runs = $index" >> compression.txt
.endc
.end
