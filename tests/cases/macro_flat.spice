* a macro in the form of signoff's flat extraction: the leaves' inner nets as INSTANCE_NET, the nets
* that join leaves by their labels in the top cell, m1's fingers in either order, m2, the trim device's
* two fingers, the bypass switches with their dummies and the one-shot's inverter
.subckt bowvane_macro VDD VSS PD GS RFIN TANK RFOUT
X0 xrf_d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 VSS G1 xrf_d1 VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 xrf_d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 xbias_g1r xbias_trim VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=0.5
X4 VDD xbias_trim xbias_g1r VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=0.5
X5 xbias_trim xbias_mirror VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=0.5
X6 xbias_g1r xbias_en xbias_byp1 VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X7 G1 xbias_enb G1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 xbias_g1r xbias_enb xbias_g1r VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X9 G2 xbias_en VS4 VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X10 G2 xbias_enb G2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X11 VS4 xbias_enb VS4 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X12 xbias_enb xbias_en VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
C0 G1 VSS 39.1f
.ends
