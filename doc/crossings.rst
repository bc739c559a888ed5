Crossings
=========

The crossings that the specification's ranges allow were run once, outside CI, with
``make crossings`` (crossings/bowvane_crossings.toml, which includes signoff/bowvane.toml and adds
its own corners). Each block's shortest benches ran once at each crossing: sp, noise, wake, pd,
startup and function, with the core extracted and M1's calculated gate and source resistance,
and the reference and bias on the schematic. The run was made on the circuits of commit a786955;
fs_cold was added to the configuration after it and run by itself on the same circuits. The
figures are copied from the two runs' logs. Res and cap are both low or both high.

Every row of the specification holds at every crossing, so no block was mended and no case was
added as a row here. The least S21 is 18.17 dB and the least transient gain 15.58 dB (fs_cold),
the worst S11 -12.11 dB (ff_low), the highest NF 3.14 dB (fs_hot_rc_high) and the longest wake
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
     - 20.68
     - -12.11
     - 1.0076
     - 2.99
     - 0.15
     - 0.158
     - 8.95
     - 1.000
     - 18.80
     - 94.9
     - 0.34
   * - ff_cold
     - ff, 1.98 V, -40 C, low
     - 24.75
     - -13.09
     - 1.0049
     - 1.89
     - 0.19
     - 0.002
     - 6.22
     - 1.000
     - 19.90
     - 61.1
     - 0.58
   * - fs_hot
     - fs, 1.98 V, 85 C, low
     - 22.99
     - -15.47
     - 1.0058
     - 2.88
     - 0.22
     - 0.126
     - 9.82
     - 1.000
     - 21.08
     - 90.7
     - 0.70
   * - fs_hot_rc_high
     - fs, 1.98 V, 85 C, high
     - 20.08
     - -19.29
     - 1.0139
     - 3.14
     - 0.36
     - 0.126
     - 7.16
     - 1.000
     - 18.32
     - 86.2
     - 0.72
   * - ss_rc_low
     - ss, 1.62 V, -40 C, low
     - 21.02
     - -15.61
     - 1.0061
     - 2.22
     - 0.34
     - 0.001
     - 6.69
     - 1.000
     - 18.41
     - 61.1
     - 0.24
   * - sf_cold_rc_low
     - sf, 1.62 V, -40 C, low
     - 21.99
     - -13.61
     - 1.0059
     - 2.12
     - 0.26
     - 0.001
     - 6.16
     - 1.000
     - 18.77
     - 62.3
     - 0.22
   * - ff_rc_high
     - ff, 1.98 V, 85 C, high
     - 19.63
     - -18.16
     - 1.0161
     - 3.01
     - 0.34
     - 0.292
     - 6.84
     - 1.000
     - 17.36
     - 91.1
     - 0.65
   * - fs_cold
     - fs, 1.62 V, -40 C, high
     - 18.17
     - -20.71
     - 1.0126
     - 2.37
     - 0.48
     - 0.001
     - 4.75
     - 1.000
     - 15.58
     - 57.7
     - 0.32
