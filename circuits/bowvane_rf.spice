* bowvane rf core: input stage, gain stage, follower and coupling capacitors

.subckt bowvane_rf VDD VSS PD RFIN G1 TANK G2 VS4 VBP VBN RFOUT

* dc block into m1, top plate first, bottom plate on the pad side
* 3.2 pF in four 20 um units, ten times ct so that it adds little series reactance
xc1a G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1b G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1c G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1d G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* input device
* the 3 mA budget at the 10 uA/um of the bias's replica finger. re[zin] is 26 ohm at tt, under
* the 40 ohm that matches 50 ohm through lg's loss, which would take 32 fingers at 1.6 mA
xm1 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98

* tank damping, two halves to keep poly current density under 0.4 mA/um
* 220 ohm keeps mu above 1 below f0 and drops vds1 under 1.2 V at ff
xr1a d1 TANK VSS sky130_fd_pr__res_high_po w=5.73 l=6.47
xr1b d1 TANK VSS sky130_fd_pr__res_high_po w=5.73 l=6.47

* coupling to the gain stage, bottom plate on the tank side
xcc G2 d1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gain stage with pmos current-source load
* 8 uA/um keeps vgs2 low for the follower's headroom
xm2 d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+ ad=23.2 as=24.65 pd=169.28 ps=179.86
* headroom alone asks 80 um at ss (vsd,sat 0.23 V in 0.24 V). 160 um holds vsd,sat at 0.17 V
* against vd2's mismatch spread, though 80 um gave 0.2 to 0.45 dB more s21 at every corner
xm3 d2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=32
+ ad=23.2 as=24.65 pd=169.28 ps=179.86
* holds the follower off in power-down, since d2 has no other path
xm2off d2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* source follower into the 50 ohm port
* 8 uA/um, wide for gm near 25 mS with body effect
xm4 VDD d2 VS4 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 as=36.25 pd=253.92 ps=264.5
* l = 0.3 for output resistance, vds5 near 0.32 V at ff
xm5 VS4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
* dc block to the port in four 20 um units, bottom plate on the port side
xcoa VS4 RFOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcob VS4 RFOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcoc VS4 RFOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcod VS4 RFOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bowvane_rf
