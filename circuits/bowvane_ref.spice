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
xmpa vc pg VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
* diode, equal to xmpa
xmpb pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
* iref copy near 1:4, 11.2 uA and m1 at 3.0 mA at tt
xmpo IREF pg VDD VDD sky130_fd_pr__pfet_01v8 w=15.2 l=1 nf=4
+ ad=2.204 as=3.306 pd=16.36 ps=24.54

* nmos pair 1:4 in four copies with cascodes gated from vc
* 1x unit, l and density of m1; four separate copies average the offset
xma1 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um against the 16 um of xmcb1 sets equal vds in the 1x and k units
xmca1 ng vc xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* second 1x unit
xma2 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the second 1x unit
xmca2 ng vc xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* third 1x unit
xma3 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the third 1x unit
xmca3 ng vc xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* fourth 1x unit
xma4 xa ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the fourth 1x unit
xmca4 ng vc xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* k unit as four separate 1x devices. the kit scales a corner's threshold
* shift with the total width of an instance, not the finger width, so a
* four-finger k unit drifts from the 1x units at sf and fs
xmb1a xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* second device of the first k unit
xmb1b xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* third device of the first k unit
xmb1c xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* fourth device of the first k unit
xmb1d xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vgs, keeps its own vds above 0.15 V at the low pg of sf_cold
xmcb1 pg vc xb VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* first device of the second k unit
xmb2a xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* second device of the second k unit
xmb2b xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* third device of the second k unit
xmb2c xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* fourth device of the second k unit
xmb2d xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the second k unit
xmcb2 pg vc xb VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* first device of the third k unit
xmb3a xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* second device of the third k unit
xmb3b xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* third device of the third k unit
xmb3c xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* fourth device of the third k unit
xmb3d xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the third k unit
xmcb3 pg vc xb VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* first device of the fourth k unit
xmb4a xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* second device of the fourth k unit
xmb4b xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* third device of the fourth k unit
xmb4c xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* fourth device of the fourth k unit
xmb4d xb ng nrb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the fourth k unit
xmcb4 pg vc xb VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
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

* cascode gate bias
* two units of rb in parallel, so the 1x current puts vc one pair overdrive
* above ng and every pair unit about 0.1 V above vdsat
xrc1 vc ng VSS sky130_fd_pr__res_high_po w=0.35 l=6
* second unit of rc
xrc2 vc ng VSS sky130_fd_pr__res_high_po w=0.35 l=6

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
