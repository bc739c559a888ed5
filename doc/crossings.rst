Crossings
=========

The crossings that the specification's ranges allow were run once, outside CI, with
``make crossings`` (crossings/bowvane_crossings.toml, which includes signoff/bowvane.toml and adds
its own corners). Each block's shortest benches ran once at each crossing: sp, noise, wake, pd,
startup and function, with the core extracted and M1's calculated gate and source resistance,
and the reference and bias on the schematic. The run was made on the circuits of commit 4008d0d,
with Lg at 7.6 nH and the noise benches' source noiseless, and the figures are copied from its log
(build/crossings/crossings.log). Res and cap are both low or both high.

Every row of the specification holds at every crossing, so no block was mended and no case was
added as a row here. The least S21 is 17.92 dB and the least transient gain 15.42 dB (fs_cold),
the worst S11 -9.76 dB (ff_cold), the highest NF 2.89 dB (fs_hot_rc_high) and the longest wake
0.48 us (fs_cold). The fast-and-cold crossing, ff at 1.98 V and -40 C, is also the project's row
s11_ff_cold in CI.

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
     - 20.51
     - -12.49
     - 1.0076
     - 2.74
     - 0.15
     - 0.158
     - 9.03
     - 1.000
     - 18.67
     - 94.9
     - 0.34
   * - ff_cold
     - ff, 1.98 V, -40 C, low
     - 24.35
     - -9.76
     - 1.0049
     - 1.63
     - 0.19
     - 0.002
     - 6.31
     - 1.000
     - 19.79
     - 61.1
     - 0.58
   * - fs_hot
     - fs, 1.98 V, 85 C, low
     - 22.74
     - -12.77
     - 1.0058
     - 2.63
     - 0.22
     - 0.126
     - 9.92
     - 1.000
     - 20.90
     - 90.7
     - 0.70
   * - fs_hot_rc_high
     - fs, 1.98 V, 85 C, high
     - 19.88
     - -15.54
     - 1.0139
     - 2.89
     - 0.36
     - 0.126
     - 7.22
     - 1.000
     - 18.17
     - 86.2
     - 0.72
   * - ss_rc_low
     - ss, 1.62 V, -40 C, low
     - 20.73
     - -12.02
     - 1.0061
     - 1.95
     - 0.34
     - 0.001
     - 6.77
     - 1.000
     - 18.22
     - 61.1
     - 0.24
   * - sf_cold_rc_low
     - sf, 1.62 V, -40 C, low
     - 21.68
     - -10.94
     - 1.0059
     - 1.86
     - 0.26
     - 0.001
     - 6.23
     - 1.000
     - 18.62
     - 62.3
     - 0.22
   * - ff_rc_high
     - ff, 1.98 V, 85 C, high
     - 19.40
     - -14.15
     - 1.0161
     - 2.78
     - 0.34
     - 0.292
     - 6.90
     - 1.000
     - 17.21
     - 91.1
     - 0.65
   * - fs_cold
     - fs, 1.62 V, -40 C, high
     - 17.92
     - -14.11
     - 1.0126
     - 2.12
     - 0.48
     - 0.001
     - 4.79
     - 1.000
     - 15.42
     - 57.7
     - 0.32
