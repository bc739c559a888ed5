bowvane model: compression in low gain, a 2.44 GHz tone at -40, -10, 0 and +5 dBm through 50 ohm into 50 ohm
* the same deck runs on the whole circuit on transistors and on the fitted model, which takes the
* macro's place, so it probes the ports alone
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

* trapezoidal, which keeps a tone's amplitude where gear damps it
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfout source
set frequency = 2.44e9

* as in the compression_low bench: 20 periods after 4 ns
set settle = 4e-9
set periods = 20
let stop = $settle + $periods/$frequency + 50e-12
* compose reads -40 -10 as one difference, so each negative level is bracketed
compose levels values (-40) (-10) 0 5

* each level from the operating point
foreach index 1 2 3 4
  let position = $index - 1
  let level = levels[position]
  let amplitude = sqrt(8*50*1e-3*10^(level/10))
  alter @vsource[sin] = [ 0 $&amplitude $frequency ]
  tran 10p $&stop 0 10p
  let vout = v(rfout)
  let vsrc = v(source)
  wrdata model_compression_low_{$index}.txt vout vsrc
  destroy all
end

echo "frequency = $frequency" > model_compression_low.txt
echo "t0 = $settle" >> model_compression_low.txt
echo "periods = $periods" >> model_compression_low.txt
echo "runs = $index" >> model_compression_low.txt
.endc
.end
