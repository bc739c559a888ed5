.subckt bowvane_bias VDD VSS PD GS IREF G1 G2 VS4 VBP VBN

* power-down inverter, for the reference's mirror alone
xmpi pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* rf off in power-down or low gain: offb = nor(pd, gs), off its inverse
* series pair twice as wide, drives the pull-ups and rt
xmpo1 offp PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo2 offb GS offp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno1 offb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmno2 offb GS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the pull-downs and the one-shot's reset
xmpo3 off offb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno3 off offb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos mirror from iref
* diode, long for matching at low vds
xmnin IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
* 2x, pb slews twice as fast
xmnp pb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8
+ ad=1.16 as=1.45 pd=10.32 ps=12.9
* 2x, with xm3r sets m3 to 1.3 mA
xmn3 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8
+ ad=1.16 as=1.45 pd=10.32 ps=12.9
* 9/4, 25 uA through the target load sets sense to 50 uA and m1 to 3.0 mA
xtarget target IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=2 nf=9
+ ad=1.45 as=1.45 pd=12.9 ps=12.9
* 1x, the amplifier's tail
xtail tail IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74

* pmos mirror
* diode, 1 um fingers like its copies, short for a fast pb
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=16
+ ad=2.32 as=2.61 pd=20.64 ps=23.22
* 12/16 of xmpb, a base current into g1r, so the trim stays above 2.6 uA over mismatch at ff, -40 C
xmp1 g1r pb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06
* equal to xmpb, sets m5 to 2.0 mA at tt
xmp5 VBN pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=16
+ ad=2.32 as=2.61 pd=20.64 ps=23.22
* 12/16 of xmpb, 16.4 uA at tt, d2 near 1.34 V at ss and vs4 above 0.3 V at ff
xmpx G2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06

* m1 bias at m1's own drain voltage
* one finger of m1 as a diode, sets g1r fast on a wake; the trim sets its current
xm1r g1r g1r VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* one finger of m1 at m1's drain voltage, m1 carries 60 times its current
xsense sense g1r VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* 13.3 kohm in eight units, about 60 times r1 and l2's loss, so sense sits where m1's drain does
xsenseload1 VDD senseload1 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xsenseload2 senseload1 senseload2 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xsenseload3 senseload2 senseload3 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xsenseload4 senseload3 senseload4 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xsenseload5 senseload4 senseload5 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xsenseload6 senseload5 senseload6 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xsenseload7 senseload6 senseload7 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xsenseload8 senseload7 sense VSS sky130_fd_pr__res_high_po w=1.41 l=6
* twice the sense load in sixteen units, so sense matches target at twice the target current
xtargetload1 VDD targetload1 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload2 targetload1 targetload2 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload3 targetload2 targetload3 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload4 targetload3 targetload4 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload5 targetload4 targetload5 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload6 targetload5 targetload6 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload7 targetload6 targetload7 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload8 targetload7 targetload8 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload9 targetload8 targetload9 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload10 targetload9 targetload10 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload11 targetload10 targetload11 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload12 targetload11 targetload12 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload13 targetload12 targetload13 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload14 targetload13 targetload14 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload15 targetload14 targetload15 VSS sky130_fd_pr__res_high_po w=1.41 l=6
xtargetload16 targetload15 target VSS sky130_fd_pr__res_high_po w=1.41 l=6

* amplifier from sense and target to the trim
* narrow, its vgs keeps the mirror side saturated at sf_cold; 5 um2, a few mV of offset
xinputtarget mirror target tail VSS sky130_fd_pr__nfet_01v8 w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* equal to xinputtarget
xinputsense trim sense tail VSS sky130_fd_pr__nfet_01v8 w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* wide and short for a low vsg at -40 C and 1.62 V
xloadmirror mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
* equal to xloadmirror
xloadtrim trim mirror VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
* adds 3 to 40 uA to g1r over corners; wide, so its low vsg keeps xinputsense saturated at sf_cold
xtrim g1r trim VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
* 0.8 pF, the dominant pole
xtrimcap trim VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* replicas
* m3 at l = 0.25, 1/74 of it trims m3 to 1.3 mA
xm3r VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.25
+ ad=0.6264 as=0.6264 pd=4.9 ps=4.9
* m5 at l = 0.3, 1/80 of its width
xm5r VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* r2, three units of rb
* 20.8 kohm in all, r2 (c1 + ct) near 75 ns
xr2a g1r r21 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xr2b r21 r22 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xr2c r22 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=6
* rb2, three units of rb
* 20.8 kohm in all, offset ix rb2 of 0.34 V at tt
xrb2a VS4 rb21 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb2b rb21 rb22 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrb2c rb22 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=6

* power-down and low-gain pull-downs and pull-ups
* the mirrors keep running in low gain, so each switch on an rf bias holds it
* within tens of mV against its mirror's 16 to 25 uA
* iref mirror off
xmpd1 IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* pmos sources and offset current off
xmpd2 pb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* m3 off, drives its large gate
xmpd3 VBP offb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim off, small
xtrimoff trim offb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* m5 off
xmpd4 VBN off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* m1 off in power-down, small on the rf gate
xmpd5 G1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* m1 off in low gain from its replica side, so that g1 is held through r2's 20.8 kohm
* and not a switch's 1 kohm, which would take a quarter of the bypass's input power
xmlow g1r GS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* m2 off, small on the rf gate
xmpd6 G2 off VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* wake one-shot
* rt, 72 units of rb in series like r2's, 489 kohm at tt, so that rt ct near 0.49 us tracks r2 (c1 + ct)
xrt1 offb rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt5 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt6 rt5 rt6 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt7 rt6 rt7 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt8 rt7 rt8 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt9 rt8 rt9 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt10 rt9 rt10 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt11 rt10 rt11 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt12 rt11 rt12 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt13 rt12 rt13 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt14 rt13 rt14 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt15 rt14 rt15 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt16 rt15 rt16 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt17 rt16 rt17 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt18 rt17 rt18 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt19 rt18 rt19 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt20 rt19 rt20 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt21 rt20 rt21 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt22 rt21 rt22 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt23 rt22 rt23 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt24 rt23 rt24 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt25 rt24 rt25 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt26 rt25 rt26 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt27 rt26 rt27 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt28 rt27 rt28 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt29 rt28 rt29 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt30 rt29 rt30 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt31 rt30 rt31 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt32 rt31 rt32 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt33 rt32 rt33 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt34 rt33 rt34 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt35 rt34 rt35 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt36 rt35 rt36 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt37 rt36 rt37 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt38 rt37 rt38 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt39 rt38 rt39 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt40 rt39 rt40 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt41 rt40 rt41 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt42 rt41 rt42 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt43 rt42 rt43 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt44 rt43 rt44 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt45 rt44 rt45 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt46 rt45 rt46 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt47 rt46 rt47 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt48 rt47 rt48 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt49 rt48 rt49 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt50 rt49 rt50 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt51 rt50 rt51 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt52 rt51 rt52 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt53 rt52 rt53 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt54 rt53 rt54 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt55 rt54 rt55 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt56 rt55 rt56 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt57 rt56 rt57 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt58 rt57 rt58 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt59 rt58 rt59 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt60 rt59 rt60 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt61 rt60 rt61 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt62 rt61 rt62 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt63 rt62 rt63 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt64 rt63 rt64 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt65 rt64 rt65 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt66 rt65 rt66 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt67 rt66 rt67 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt68 rt67 rt68 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt69 rt68 rt69 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt70 rt69 rt70 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt71 rt70 rt71 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrt72 rt71 vt VSS sky130_fd_pr__res_high_po w=0.35 l=6
* about 1 pF timing mim
xct vt VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* resets ct in about 2 ns while off is high, so the one-shot fires on pd or gs falling
xmrst vt off VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* long, slow input with little crowbar current
xmp6 x1 vt VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long, sets the threshold with xmp6
xmn6 x1 vt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, squares the edge
xmp7 x2 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter
xmn7 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* en = nor(off, x2)
* series pair twice as wide
xmp8 x3 off VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pair twice as wide
xmp9 en x2 x3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum
xmn8 en off VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum
xmn9 en x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* enb for the dummies, one gate delay
xmp10 enb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum
xmn10 enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* bypass of r2 and dummies
* 4 um for ss, 1.62 V, -40 C where vgs - vt is small
xms1 g1r en byp1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit of rb, a zero with c1 that keeps the trim loop damped while the bypass is closed
xrbyp byp1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=6
* half of xms1, takes its charge on g1
xmd1a G1 enb G1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* half of xms1, takes its charge on g1r
xmd1b g1r enb g1r VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* bypass of rb2 and dummies
* same as xms1
xms2 VS4 en G2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* half of xms2, on g2
xmd2a G2 enb G2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* half of xms2, on vs4
xmd2b VS4 enb VS4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bowvane_bias
