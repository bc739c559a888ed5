.subckt bowvane_ref VDD VSS PD IREF

* power-down inverter
* small, drives four switch gates
xmpi pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, static in both states
xmni pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror
* long against vsd mismatch, vsg near 1.1 V
xmpa ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* diode, equal to xmpa
xmpb pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* iref copy 1:1, about 11 uA at tt
xmpo IREF pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* nmos pair 1:4 with cascodes
* 1x, l and current density of m1
xma xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* k = 4, fingers of xma
xmb xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
* wide, holds xma near 0.15 V vds against dibl
xmca ng ng xa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4x xmca so xmb sees about the vds of xma
xmcb pg ng xb VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* rb, one unit of r2 and rb2 for ratio tracking
xrb nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
* cuts rb in power-down, wide for under 2% of rb
xmsw nrbs pdb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74

* power-down
* small, holds the pmos gates at vdd
xmpd1 pg pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* small, holds the nmos gates at vss
xmpd2 ng PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* level-sensitive start-up
* weak fixed pull-up, 80 um long in four
xmspa sa VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second quarter of the pull-up
xmspb sb VSS sa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third quarter of the pull-up
xmspc sc VSS sb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* last quarter, 0.08 to 0.21 uA once running
xmspd su VSS sc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* narrow copy of xma, outsinks the pull-up over 20x
xmsn su ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small, presets su in power-down
xmsr su pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls pg down hard while su is high
xmsu pg su su1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak hold of ng while su is high, no leakage start
xmsh ng su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series enable, off in power-down
xmsue su1 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bowvane_ref
