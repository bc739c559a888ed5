* bowvane rf core: input stage, gain stage, follower, coupling capacitors and the gain step's bypass

.subckt bowvane_rf VDD VSS PD GS RFIN G1 TANK G2 VS4 VBP VBN RFOUT

* dc block into m1, top plate first, bottom plate on the pad side
* 2.4 pF in three 20 um units, six times ct. r2 (c1 + ct) sets g1's settling on a gain step,
* and a fourth unit added 0.2 us there for 0.04 dB less nf
xc1a G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1b G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1c G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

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
* hold the follower off in power-down and in low gain, since d2 has no other path
xm2off d2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2low d2 GS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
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

* gain-step control beside the switches: low = gs and not pd, high its inverse
* minimum inverter, gs is static and each load is a few fF
xmpgs gsb GS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngs gsb GS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* low = nor(pd, gsb), series pair twice as wide
xmplo1 lowp PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmplo2 low gsb lowp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnlo1 low PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnlo2 low gsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter, high drives the shunt switch and the two series drivers through
* gate resistors, so the edges need no strength
xmphi high low VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnhi high low VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* one minimum driver a series switch: a shared gate node would couple rfout to rfin through
* the two switches' gate capacitance and lower mu at 0.1 GHz
xmpd1 low1 high VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd1 low1 high VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpd2 low2 high VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd2 low2 high VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* bypass: rfin, cb, series switch, shunt switch, series switch, rfout
* cb first, so that no switch diffusion sees rfin's swing and cb tunes lg without a switch in front
* 0.5 pF resonates lg near 2.44 GHz together with the off amplifier's shunt capacitance
* at rfin and rfout. 16 um put the resonance below the band, 14 um lost 0.3 dB of s21
xcb bpa RFIN sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 40 um in 5 um fingers. the off amplifier loads rfin with about 0.25 pF, so the match needs
* a bypass resistance above 50 ohm, and the on resistance of narrow switches supplies it.
* 100 um switches gave only -10 dB of s11 at tt
xsw1 bpa gate1 bpm VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* shunts the middle node in high gain, so that the off path couples rfout to rfin below s12
xsh bpm gatesh VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* same as xsw1
xsw2 bpm gate2 RFOUT VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=7.25 as=5.8 pd=52.9 ps=42.32
* one unit of rb each, so the gates float at rf and the on switches lose no signal through cgs
xrg1 low1 gate1 VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrgsh high gatesh VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrg2 low2 gate2 VSS sky130_fd_pr__res_high_po w=0.35 l=6

.ends bowvane_rf
