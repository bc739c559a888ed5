Reference pair at skewed corners
================================

Every device of the reference's pair is a separate instance of one size, a 5 um finger of M1 at
M1's current density (two 1x fingers and eight K fingers, RB of ten units in parallel). The
cascodes over the pair take their gate from a node of their own, vc, held one gate-source voltage
of xlevel above pg less the drop of two RB units, so each K unit runs up to pg less about 0.1 V and
the pair's VDS grows with the supply (0.24 V at sf_cold, 0.48 V at tt on the sp bench). M1's bias
is trimmed by a loop: a second finger, xsense, sits at M1's own drain voltage under a load of
about 60 times R1 and L2's loss, and an amplifier compares its drain with a target drop and adds
current into g1r through xtrim until the finger carries 1/60 of M1's budget. M1 then carries 59.5
to 59.8 times xsense's current at every corner and crossing. The loop's phase margin is a row at
every corner, with the bypass switches open and held closed.

The aim of S21 within 3 dB of tt at every corner is met but for ss, where it is missed by 0.4 dB.
In the sign-off run on signoff/bowvane.toml of commit a10d7d9 (extracted core plus M1's calculated
resistance) S21 is 20.85 dB at tt and 17.45 dB at ss (3.4 dB below), 18.45 dB at ss_hot, 21.75 dB
at ff and 17.91 dB at sf_cold. At ss the PMOS load M3 and the sink M5 follow plain mirrors whose
replicas sit at other drain voltages, and gm1 times RB is 5.7% low.

The rest of this note gives the failures that led there. At sf, 1.62 V, -40 C, res and cap high the
first cut's reference left strong inversion. The voltage across RB was 41 mV against 77 mV at tt, M1
ran at 1.5 mA and S21 was 14.4 dB, and at fs, 1.98 V, 85 C, res and cap low it was 116 mV with 10.9
mA of supply current. Three causes were found in turn.

The cascodes took their gate from the pair's gate line ng, so each pair unit's VDS was the
difference of two gate-source voltages at one current, 0.09 to 0.16 V at every corner and below
VDSsat. Moving the cascode gates to a node of their own did not help alone: VDS rose to 0.2 V at
sf_cold but the voltage across RB stayed at 41.5 mV. The kit shifts a device's threshold at a
corner by the instance's total width, not by its finger width, so a K unit drawn as one w = 4,
nf = 4 instance and a w = 1 unit drifted apart at sf and fs. In a device run at sf_cold (VGS 0.75 V,
VDS 0.2 V) each micron of the K device carried 2.93 uA against 4.27 uA in a w = 1 device, an
effective K of about 2.75. Every pair device is now a separate instance of one size, a 5 um finger
of M1 at M1's current density (two 1x fingers and eight K fingers, RB of ten units in parallel),
which also halved the voltage spread over mismatch samples (11.8 to 4.7 mV of sigma at tt).

The third cause was M1's own replica. xm1r ran at VDS = VGS, 0.70 to 0.80 V, while M1 runs at 0.95
to 1.6 V, and at l = 0.15 the drain's effect moved M1's current over xm1r's from 76 at tt to 68 at
ss_hot and 93 at ff, -40 C, 1.98 V. M1's bias is now trimmed at M1's own drain voltage, as above.

gm1 times RB against tt, from op runs on signoff's extraction of the core (60 fingers) with the
reference and bias on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fixed mirror
     - Trimmed at M1's drain voltage
   * - ss
     - -7.5%
     - -5.7%
   * - ss_hot
     - -13.3%
     - -3.9%
   * - ff
     - +9.9%
     - +8.5%
   * - sf_cold
     - +1.0%
     - -2.2%
   * - ff at 1.62 V, 85 C
     - -9.0%
     - -0.6%
   * - ff at -40 C, 1.98 V
     - +44.9%
     - +18.0%
   * - fs at 1.98 V, 85 C
     - -2.3%
     - +1.3%
   * - ff with res and cap high
     - +18.4%
     - +13.4%

The cold fast case stays 18% high. The kit's fast model at -40 C gives an l = 0.15 finger a gm/I
that rises with VDS (14.8 to 19.1 per volt from 0.35 to 1.3 V at 55 uA, against 13.6 to 14.0 at tt),
M1 sits at 1.42 V there, and a pair unit that is a diode through its cascode cannot sit above
about VGS - 0.1 V. Holding the pair at M1's drain voltage would need an amplifier-loaded pair, an
architecture change that was not made. The s11_ff_cold row holds it at -13.1 dB.

Before the gain step, on the core's schematic (sp bench through signoff sim with --schematic,
commit 9b0c336), S21 was 23.63 dB at tt, 20.53 dB at ss, 21.37 dB at ss_hot, 24.16 dB at ff and
20.80 dB at sf_cold. With the core extracted it was 21.15 dB at tt and 17.72 dB at ss, with Lg at
6.6 nH and C1 at 3.2 pF.

The figures of the first cut and the first mend come from the sp bench through signoff sim on
the core's schematic; the trimmed column and the table from runs on the extracted core.
