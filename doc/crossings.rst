Crossings
=========

The crossings that the specification's ranges allow were run outside CI with ``make crossings``
(crossings/bowvane_crossings.toml, which includes signoff/bowvane.toml and adds its own corners).
Each block's shortest benches ran once at each crossing: sp, noise, wake, pd, startup and function
in high gain, and sp_low, noise_low, pd_low and gain_step in low gain, with the core extracted and
M1's calculated gate and source resistance, and the reference and bias on the schematic. The run was
made on the circuits of commit a10d7d9 (Lg 7.0 nH, C1 2.4 pF, the gain step's bypass drawn), and
the figures are read from its run folders (build/crossings). Res and cap are both low or both high.

Every row of the specification and every gain-step row that these benches judge holds at every
crossing, so no block was mended and no case was added as a row here. In high gain the least S21 is
17.87 dB and the least transient gain 15.37 dB (fs_cold), the worst S11 -11.90 dB (ff_cold), the
highest NF 2.94 dB (fs_hot_rc_high), the least mu 1.0049 (ff_cold) and the longest wake 0.38 us
(fs_cold). In low gain S21 lies between -5.83 dB (fs_hot) and -4.85 dB, the worst S11 is -11.75 dB
(fs_cold), the highest NF 3.29 dB (ff_low) and the longest gain step 0.64 us (ff_rc_high). The
fast-and-cold crossing, ff at 1.98 V and -40 C, is also the project's row s11_ff_cold in CI.

High gain:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, res and cap
     - S21 (dB)
     - S11 (dB)
     - mu
     - NF (dB)
     - wake (us)
     - PD (uA)
     - IDD (mA)
     - start-up
     - tone gain (dB)
     - RB (mV)
     - VDS 1x (V)
   * - ff_low
     - ff, 1.62 V, 85 C, low
     - 20.37
     - -12.18
     - 1.0077
     - 2.81
     - 0.13
     - 0.225
     - 8.95
     - 1.000
     - 18.58
     - 94.9
     - 0.34
   * - ff_cold
     - ff, 1.98 V, -40 C, low
     - 24.43
     - -11.90
     - 1.0049
     - 1.65
     - 0.18
     - 0.002
     - 6.22
     - 1.000
     - 19.78
     - 61.1
     - 0.58
   * - fs_hot
     - fs, 1.98 V, 85 C, low
     - 22.65
     - -14.12
     - 1.0058
     - 2.69
     - 0.22
     - 0.203
     - 9.82
     - 1.000
     - 20.84
     - 90.7
     - 0.70
   * - fs_hot_rc_high
     - fs, 1.98 V, 85 C, high
     - 19.79
     - -18.01
     - 1.0140
     - 2.94
     - 0.36
     - 0.203
     - 7.16
     - 1.000
     - 18.10
     - 86.2
     - 0.72
   * - ss_rc_low
     - ss, 1.62 V, -40 C, low
     - 20.69
     - -13.86
     - 1.0061
     - 1.99
     - 0.28
     - 0.001
     - 6.69
     - 1.000
     - 18.19
     - 61.1
     - 0.24
   * - sf_cold_rc_low
     - sf, 1.62 V, -40 C, low
     - 21.69
     - -12.62
     - 1.0060
     - 1.90
     - 0.18
     - 0.001
     - 6.16
     - 1.000
     - 18.60
     - 62.3
     - 0.22
   * - ff_rc_high
     - ff, 1.98 V, 85 C, high
     - 19.37
     - -16.64
     - 1.0162
     - 2.82
     - 0.34
     - 0.418
     - 6.84
     - 1.000
     - 17.18
     - 91.1
     - 0.65
   * - fs_cold
     - fs, 1.62 V, -40 C, high
     - 17.87
     - -17.09
     - 1.0127
     - 2.15
     - 0.38
     - 0.001
     - 4.75
     - 1.000
     - 15.37
     - 57.7
     - 0.32

Low gain (GS high):

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - S11 (dB)
     - mu
     - NF (dB)
     - gain step (us)
     - PD with GS high (uA)
     - IDD (mA)
   * - ff_low
     - -5.82
     - -16.24
     - 1.0074
     - 3.29
     - 0.38
     - 0.240
     - 0.51
   * - ff_cold
     - -4.85
     - -11.99
     - 1.0071
     - 1.58
     - 0.39
     - 0.002
     - 0.35
   * - fs_hot
     - -5.83
     - -14.00
     - 1.0071
     - 3.14
     - 0.37
     - 0.227
     - 0.51
   * - fs_hot_rc_high
     - -5.53
     - -13.16
     - 1.0069
     - 2.95
     - 0.62
     - 0.228
     - 0.37
   * - ss_rc_low
     - -5.49
     - -13.64
     - 1.0076
     - 2.04
     - 0.36
     - 0.001
     - 0.37
   * - sf_cold_rc_low
     - -4.97
     - -13.33
     - 1.0076
     - 1.76
     - 0.37
     - 0.001
     - 0.36
   * - ff_rc_high
     - -5.34
     - -14.06
     - 1.0070
     - 2.94
     - 0.64
     - 0.449
     - 0.38
   * - fs_cold
     - -5.13
     - -11.75
     - 1.0069
     - 1.83
     - 0.63
     - 0.001
     - 0.25

