bowvane reference output current into the bias, operating point
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice
.include circuits/bowvane_bias.spice
.include circuits/bowvane_rf.spice

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

* the macro's leaves, with a probe between the reference and the bias
xref vdd 0 pd irefp bowvane_ref
viref irefp iref 0
xbias vdd 0 pd gs iref g1 g2 vs4 vbp vbn bowvane_bias
xrf vdd 0 pd gs rfin g1 tank g2 vs4 vbp vbn rfout bowvane_rf

* tank coil as in the top subcircuit
l2 tank l2m 4n
rl2 l2m vdd 6.13

* 50 ohm ports
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
op
let iref_ua = 1e6*i(viref)
let vds_unit = v(xref.xa)
let vds_k = v(xref.xb) - v(xref.nrb)
echo "iref_ua = $&iref_ua"
echo "vds_unit = $&vds_unit"
echo "vds_k = $&vds_k"
.endc
.end
