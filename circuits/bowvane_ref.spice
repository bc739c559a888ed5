.subckt bowvane_ref VDD VSS PD IREF

* power-down inverter
* small, drives four switch gates
xmpi pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, static in both states
xmni pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror
* one interleaved row of 4.25 um fingers, the width of xmpo's, so that all four match
* as wide as xmpb and xlift together, so the 1x side carries the whole k side current
xmpa ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=161.5 l=1 nf=38
+ ad=23.42 as=24.65 pd=172.5 ps=181.6
* diode, 28 of the k side's 38 fingers at the density of xmpa
xmpb pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=119 l=1 nf=28
+ ad=17.26 as=18.49 pd=127.1 ps=136.2
* the other 10 fingers of the k side current, through xlevel into pg
xlift lift pg VDD VDD sky130_fd_pr__pfet_01v8 w=42.5 l=1 nf=10
+ ad=6.163 as=7.395 pd=45.4 ps=54.48
* iref copy near 1:9.5, 11.25 uA at tt
xmpo IREF pg VDD VDD sky130_fd_pr__pfet_01v8 w=17 l=1 nf=4
+ ad=2.465 as=3.697 pd=18.16 ps=27.24

* nmos pair 1:4 in two copies with cascodes gated from vc
* 1x unit, one finger of m1 at its density; two copies average the offset
xma1 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 um against the 80 um of xmcb1 sets equal vds in the 1x and k units
xmca1 ng vc xa VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xma2 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmca2 ng vc xa VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* k unit as four separate fingers of m1. the kit scales a corner's threshold
* shift with the total width of an instance, not the finger width, so a
* four-finger k unit drifts from the 1x units at sf and fs
xmb1a xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1b xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1c xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1d xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* 80 um in 16 fingers, the density of xlevel, so vc sits one vgs above xb
xmcb1 pg vc xb VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
xmb2a xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2b xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2c xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2d xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcb2 pg vc xb VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
* rb, ten units of r2 and rb2 in parallel, 693 ohm puts each unit at m1's density
xrb1 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb2 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb3 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb4 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb5 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb6 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb7 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb8 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb9 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb10 nrb nrbs VSS sky130_fd_pr__res_high_po w=0.35 l=6
* cuts rb in power-down, 80 um keeps it under 2% of rb
xmsw nrbs pdb VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20
+ ad=11.6 as=12.76 pd=85.8 ps=94.38

* cascode gate bias
* vc sits one vgs of xlevel above pg less the drop of xdrop, so each k unit
* runs up to pg less about 0.1 V and the pair's vds grows with the supply
* density of the k cascodes, its vgs matches theirs
xlevel vc lift pg VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* two units of rb in parallel, 3.5 kohm drops about 0.1 V at the lift current
xdrop1 lift vc VSS sky130_fd_pr__res_high_po w=0.35 l=6
xdrop2 lift vc VSS sky130_fd_pr__res_high_po w=0.35 l=6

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
xmspb sb VSS sa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
