Gain-stage headroom
===================

The DC loop through M2, the follower M4 and RB2 puts M2's drain at VGS2 + VGS4. With the first-cut
devices that was 1.48 to 1.58 V at tt in exploratory plain ngspice runs of the rf core with ideal
bias currents, and at ss, 1.62 V, -40 C it came within 0.06 V of the supply, so the PMOS load M3
went into triode and the gain stage lost most of its gain (S21 of 4.3 dB in the same runs). The plan had expected 1.2 V. The cause is the body effect of
the follower, whose source sits about 0.5 V above VSS, and VGS values near 0.75 V at the current
densities that the gain needs.

The bias block now injects a small current ix, a PMOS mirror output proportional to the reference
current, into G2, so that G2 sits ix RB2 above the follower's source and the drain settles at
VGS2 + VGS4 - ix RB2. Because the reference current goes as 1/RB and RB2 is made of the same
res_high_po units, ix RB2 is a ratio of resistors times the reference's own voltage. With ix = 15 uA
and RB2 = 20.8 kohm the drain sits at 1.19 V at tt, 1.37 V at ss, 1.18 V at ss_hot and 1.02 V at ff
(sp bench, schematic, whole signoff run), and the follower's source stays above 0.34 V.

Over 20 mismatch samples at ss the drain still spreads from 1.24 to 1.44 V and S21 from 15.6 to
25.3 dB, because an offset in the reference's small 1:4 pair moves the reference current, and with
it ix RB2. The row holds with 5.5 dB of margin. A larger reference pair, or an offset that follows
VGS rather than the reference current, would narrow it.
