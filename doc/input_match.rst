Input match against the drawn gate
==================================

On the first-cut schematic the least S11 lay at 2.24 to 2.30 GHz, below the band, and the band's
upper edge set the s11 row (-12.1 dB at tt). The drawn core adds about 200 fF at G1, 148 fF of it
between G1 and RFIN in parallel with C1 and the rest to VSS and d1, and with the 8 nH gate coil the
least S11 of the extracted core fell to 2.20 GHz at tt. The crossing ff, -40 C, 1.98 V, where gm1
times RB and so Re[Zin] are highest, came to -8.6 dB on the schematic and would have been worse.

Lg is therefore chosen against the extracted gate. Its series loss keeps Q = 10 at 2.44 GHz
(10.12 ohm for 6.6 nH). The table comes from the sp bench through signoff sim, with the core
extracted and M1's calculated gate and source resistance, on the present reference and bias.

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

6.6 nH puts the least S11 inside the band at tt and gives the cold crossing the most margin, which
is the tightest case. S21 moves by less than 0.1 dB across the three values.

Lg is now 7.6 nH (11.65 ohm), which moves the source toward the optimum noise impedance. With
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

7.6 nH meets the stretch row at tt and keeps 2.8 dB of margin on the s11_ff_cold row. 9.4 nH, the
value that would cancel the optimum's reactance, misses the s11 row, and its coil's loss raises NF.
