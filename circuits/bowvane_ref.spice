.subckt bowvane_ref VDD VSS PD IREF

* power-down inverter
* small, drives four switch gates
xmpi pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, static in both states
xmni pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror
* four times the 16 um unit for the four pair copies; long against vsd mismatch
xmpa ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
* diode, equal to xmpa
xmpb pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
* iref copy 1:4, about 11 uA at tt
xmpo IREF pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* nmos pair 1:4 in four unit copies with cascodes
* 1x unit, l and density of m1; four separate copies average the offset
* and keep the 1 um corner shift that holds gm1 rb over corners
xma1 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide, holds the 1x units near 0.15 V vds against dibl
xmca1 ng ng xa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* second 1x unit
xma2 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the second 1x unit
xmca2 ng ng xa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* third 1x unit
xma3 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the third 1x unit
xmca3 ng ng xa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* fourth 1x unit
xma4 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the fourth 1x unit
xmca4 ng ng xa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* k = 4 unit, fingers of the 1x unit, one per 1x copy
xmb1 xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
* 4x xmca1 so the k units see about the vds of the 1x units
xmcb1 pg ng xb VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* second k unit
xmb2 xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
* cascode of the second k unit
xmcb2 pg ng xb VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* third k unit
xmb3 xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
* cascode of the third k unit
xmcb3 pg ng xb VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* fourth k unit
xmb4 xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
* cascode of the fourth k unit
xmcb4 pg ng xb VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* rb, four units of r2 and rb2 in parallel for the fourfold current
xrb1 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
* second unit of rb
xrb2 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
* third unit of rb
xrb3 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
* fourth unit of rb
xrb4 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
* cuts rb in power-down, four times wider for under 2% of the quarter rb
xmsw nrbs pdb VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16
+ ad=4.64 as=5.22 pd=36.64 ps=41.22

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
* narrow copy of a 1x unit, outsinks the pull-up over 20x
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
