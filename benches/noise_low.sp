bowvane noise figure in low gain at 2.44 GHz, 50 ohm source at 290 K
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held high through a kit inverter
vgsin gsin 0 0
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

* the source is noiseless and its 290 K noise is added in the noise factor, because this
* ngspice takes a resistor's temp as 27 K above the value given
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
cpadin rfin 0 150f
xdut vdd 0 pd gs rfin rfout bowvane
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

* datasheet sweep, written apart so that the figure still comes from noise.txt alone
noise v(rfout) vsource lin 46 2.0g 2.9g
setplot noise3
wrdata noise_wide.txt inoise_spectrum onoise_spectrum
.endc
.end
