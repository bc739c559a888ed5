Input match against the drawn gate
==================================

Lg is 7.0 nH (10.73 ohm of series loss, Q = 10 at 2.44 GHz) and C1 is 2.4 pF, three 20 by 20 um
MIM units. Both are chosen against the extracted gate with the gain step's bypass present and open,
and for the noise match. The table gives the present figures from the sign-off run on
signoff/bowvane.toml of commit a10d7d9 (sp and nfmin benches, extracted core plus M1's calculated
gate and source resistance).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
     - ff at -40 C (row s11_ff_cold)
   * - Worst in-band S11
     - -15.37 dB
     - -13.17 dB
     - -11.90 dB
   * - S21
     - 20.85 dB
     - 21.75 dB
     -
   * - NF
     - 2.46 dB
     - 2.60 dB
     -
   * - NF minus NFmin
     - 0.28 dB
     -
     -
   * - Optimum source impedance
     - 66.0 + j34.6 ohm
     -
     -

The bypass hangs Cb and the first switch's off capacitance on RFINC, which lowers the match
frequency, and C1 was made smaller for the gain step's settling (see Gain step). Lg and C1 were
therefore chosen again from the pairs below (sp and nfmin benches through signoff sim at tt and
ff, the core drawn before the bypass extracted, the bypass added as schematic with 40 um switches
and Cb of 16 um).

.. list-table::
   :header-rows: 1

   * - C1
     - Lg
     - Worst in-band S11, tt
     - ff
     - ff at -40 C
     - NF minus NFmin, tt
     - NF at tt
   * - 3.2 pF
     - 6.6 nH
     - -14.77 dB
     - -12.64 dB
     - -11.52 dB
     - 0.258 dB
     - 2.424 dB
   * - 3.2 pF
     - 6.9 nH
     - -13.83 dB
     - -12.11 dB
     - -10.67 dB
     - 0.222 dB
     - 2.415 dB
   * - 2.4 pF
     - 6.6 nH
     - -14.90 dB
     - -12.50 dB
     - -12.42 dB
     - 0.305 dB
     - 2.479 dB
   * - 2.4 pF
     - 7.0 nH
     - -14.64 dB
     - -12.72 dB
     - -11.52 dB
     - 0.249 dB
     - 2.460 dB

With 2.4 pF, 6.6 nH misses the nf_gap stretch row, and 7.0 nH meets it with the cold crossing
4.5 dB inside its row. The drawn bypass then moved the figures to those of the first table.

Before the gain step Lg was chosen twice, with C1 at 3.2 pF. On the first-cut schematic the least
S11 lay at 2.24 to 2.30 GHz, below the band, and the band's upper edge set the s11 row (-12.1 dB at
tt). The drawn core adds about 200 fF at G1, 148 fF of it between G1 and RFIN in parallel with C1
and the rest to VSS and d1, and with the 8 nH gate coil the least S11 of the extracted core fell to
2.20 GHz at tt. The crossing ff, -40 C, 1.98 V, where gm1 times RB and so Re[Zin] are highest, came
to -8.6 dB on the schematic and would have been worse.

Lg was therefore chosen against the extracted gate. Its series loss keeps Q = 10 at 2.44 GHz
(10.12 ohm for 6.6 nH). The table came from the sp bench through signoff sim, with the core
extracted and M1's calculated gate and source resistance, on the reference and bias of that time.

.. list-table::
   :header-rows: 1

   * - Lg
     - Least S11 at tt
     - Worst in-band S11, tt
     - ff
     - ff at -40 C (row s11_ff_cold)
   * - 6.6 nH
     - 2.46 GHz
     - -16.9 dB
     - -13.9 dB
     - -13.1 dB
   * - 6.8 nH
     - 2.42 GHz
     - -17.2 dB
     - -14.2 dB
     - -12.5 dB
   * - 7.0 nH
     - 2.38 GHz
     - -16.4 dB
     - -13.9 dB
     - -11.8 dB

6.6 nH put the least S11 inside the band at tt and gave the cold crossing the most margin, which
is the tightest case. S21 moves by less than 0.1 dB across the three values.

Lg was then made 7.6 nH (11.65 ohm), which moves the source toward the optimum noise impedance. With
6.6 nH the optimum at the pad was 67.6 + j42.3 ohm at tt, and NF lay 0.38 dB above NFmin against
the 0.3 dB of the nf_gap stretch row. A larger Lg adds the inductive reactance that the optimum asks
for, and the input match moves below the band. The figures below come from the nfmin and sp benches
through signoff sim at tt and ff, extracted core plus M1's calculated resistance, after the noise
benches' source was made noiseless (see Simulation notes).

.. list-table::
   :header-rows: 1

   * - Lg
     - NF at tt
     - NF minus NFmin, tt
     - Optimum source at tt
     - Worst in-band S11, tt
     - ff
     - ff at -40 C
     - S21 at tt
   * - 6.6 nH
     - 2.44 dB
     - 0.38 dB
     - 67.6 + j42.3 ohm
     - -16.9 dB
     - -13.9 dB
     - -13.1 dB
     - 21.15 dB
   * - 7.6 nH
     - 2.41 dB
     - 0.27 dB
     - 75.3 + j31.0 ohm
     - -13.3 dB
     - -11.9 dB
     - -9.8 dB
     - 20.90 dB
   * - 9.4 nH
     - 2.54 dB
     - 0.26 dB
     - 90.9 + j9.3 ohm
     - -7.0 dB
     - -6.5 dB
     - -5.5 dB
     - 19.93 dB

7.6 nH met the stretch row at tt and kept 2.8 dB of margin on the s11_ff_cold row. 9.4 nH, the
value that would cancel the optimum's reactance, misses the s11 row, and its coil's loss raises NF.
