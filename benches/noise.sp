bowvane noise figure at 2.44 GHz, 50 ohm source at 290 K
.include circuits/bowvane.spice

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* source resistor at 290 K whatever the corner's temperature
vsource source 0 dc 0 ac 1
rsource source rfin 50 temp=16.85
cpadin rfin 0 150f
xdut vdd 0 pd rfin rfout bowvane
cpadout rfout 0 150f
* the load's own noise is no part of the amplifier's figure
rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout) vsource lin 9 2.40g 2.48g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
