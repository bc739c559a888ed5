* a core in the form of the extraction: fingers of m1 with drain and source in either order,
* a dummy on vss and a gain-stage finger
.subckt bowvane_rf VDD VSS PD RFIN G1 TANK G2 VS4 VBP VBN RFOUT
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.6 ps=10.6 w=5 l=0.15
X1 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 VSS G1 d1 VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33
+ as=0.825 ps=5.33 w=5 l=0.15
X4 d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
C0 G1 VSS 39.1f
.ends
