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
