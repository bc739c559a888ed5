bowvane model: two tones at 2.44 and 2.45 GHz through 50 ohm into the fitted model
.param level=1m

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* open-circuit amplitude of each tone; 2 mV is -50 dBm available from 50 ohm
vtone1 source middle dc 0 sin(0 {level} 2.44g)
vtone2 middle 0 dc 0 sin(0 {level} 2.45g)
rsource source rfin 50
cpadin rfin 0 150f
xdut vdd 0 pd rfin rfout bowvane
cpadout rfout 0 150f
rload rfout 0 50

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfout source
* -45, -40 and -35 dBm a tone
foreach number 0 1 2
  alterparam level={3.557m*1.778**$number}
  reset
  tran 10p 120n 0 10p
  let vout = v(rfout)
  let vsrc = v(source)
  wrdata twotone_$number vout vsrc
end
.endc
.end
