* an extracted core as signoff writes it, cut to a few devices, then a schematic leaf
.subckt bowvane_rf VDD VSS PD RFIN G1 TANK G2 VS4 VBP VBN RFOUT
Cw0 G1 RFIN 1.4837e-13
Cw1 G1 VSS 4.67203e-14
Cw2 G1 d1 6.12488e-15
X0 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 G1 RFIN sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends

.subckt bowvane_ref VDD VSS PD IREF
xmpd IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
