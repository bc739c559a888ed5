Gain-stage headroom
===================

The DC loop through M2, the follower M4 and RB2 puts M2's drain at VGS2 + VGS4 less ix RB2, where
ix is a small current that the bias block injects into G2, a PMOS mirror output proportional to the
reference current. G2 then sits ix RB2 above the follower's source. Because the reference current
goes as 1/RB and RB2 is made of the same res_high_po units, ix RB2 is a ratio of resistors times
the reference's own voltage. With ix = 16.4 uA and RB2 = 20.8 kohm the drain sits at 1.16 V at tt,
1.38 V at ss, 1.19 V at ss_hot, 0.91 V at ff and 1.18 V at sf_cold, and M5's VDS is at least 0.24 V
(ff). Over 20 fixed-seed mismatch samples at ss the drain spreads from 1.34 to 1.41 V. These come
from the sp bench in the sign-off run on signoff/bowvane.toml of commit a10d7d9 (extracted core
plus M1's calculated resistance). ix is a compromise between the two ends: at ss S21 falls once
the drain passes about 1.39 V, where M3 leaves saturation, and at ff the sink M5 needs its VDS.

Without ix the drain sat, with the first-cut devices, 1.48 to 1.58 V at tt in exploratory plain
ngspice runs of the rf core with ideal bias currents, and at ss, 1.62 V, -40 C it came within 0.06 V
of the supply, so the PMOS load M3 went into triode and the gain stage lost most of its gain (S21 of
4.3 dB in the same runs). The plan had expected 1.2 V. The cause is the body effect of the follower,
whose source sits about 0.5 V above VSS, and VGS values near 0.75 V at the current densities that
the gain needs, and ix was added for it.

Mismatch first spread the drain far wider. With the reference's 1:4 pair as single small devices (w
= 1 and 4 um, l = 0.15 um, about 20 mV of Vth sigma against 75 mV across RB) the reference current
moved by up to 30%, and ix RB2 with it. Over 20 fixed-seed samples at ss the drain spread from 1.22
to 1.44 V and S21 from 15.6 to 25.6 dB, and over 140 samples (seven seeds of 20) three fell below 10
dB, one to 1.7 dB. Runs with only one group of devices mismatched showed the pair alone giving 58 of
the 60 mV of drain sigma. The pair was then made four matched copies of the same units, each with its own
cascode (it has since become separate fingers of M1, see Reference pair at skewed corners), so the process corners shift it exactly as before and gm1 times RB still tracks within
-3.4% and +4.1% of tt. Over the same 20 samples at ss the drain then spread from 1.28 to 1.38 V and
S21 from 18.7 to 24.1 dB (sp bench, schematic). The copies cost 67 uA, which takes the reference,
mirrors and one-shot to 0.22 mA at tt.