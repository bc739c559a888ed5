Crossings
=========

The crossings that the specification's ranges allow were run outside CI with ``make crossings``
(crossings/bowvane_crossings.toml, which includes signoff/bowvane.toml and adds its own corners).
Each block's shortest benches ran once at each crossing: sp, noise, wake, pd, startup and function
in high gain, and sp_low, noise_low, pd_low and gain_step in low gain, on signoff's extraction of
the whole drawn macro, with M1's calculated gate and source resistance added in the sp and noise
benches of both gains and in the function bench. As for every RF row of the project, the sp and
noise benches of both gains and the function bench put 150 fF from RFIN (the package side of Lg) and
from RFOUT to VSS for the pads and return their 50 ohm load to VSS. The input match counts on that
capacitance: without it S11 is worse in both gains, and low gain's S11 misses its -10 dB row at
sf_cold. The run was made on the circuits of commit b610b86, and the figures are read from its run
folders (build/crossings). Res and cap are both low or both high.

Every row of the specification and every gain-step row that these benches judge holds at every
crossing. In high gain the least S21 is 17.30 dB and the least transient gain 15.03 dB (fs_cold),
the worst S11 -11.41 dB (ff_cold), the highest NF 3.03 dB (fs_hot_rc_high), the least mu 1.0050
(ff_cold) and the longest wake 0.41 us (fs_cold). In low gain S21 lies between -6.05 dB (fs_hot)
and -5.08 dB, the worst S11 is -10.70 dB (fs_cold), the highest NF 3.28 dB (ff_low) and the longest
gain step 0.65 us (ff_rc_high). The fast-and-cold crossing, ff at 1.98 V and -40 C, is also the
project's row s11_ff_cold in CI.

The gain step's post first failed at fs_cold, where it found the supply current still outside 2% of
its final value at the end of the low-gain window. The figure was wrong, not the circuit: the window
ran up to the last sample before GS fell by 2%, and at that corner the low-gain current is only
0.25 mA, so the kick that the kit inverter's edge gives it was already 2.2% when GS had moved by
only 1.3%. The window now ends where GS leaves its level by 0.1%, and a synthetic record with that
edge is among the post's tests. The gain-step column comes from the same records read by the mended
post at every crossing, and no row was added.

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
     - 19.87
     - -12.27
     - 1.0076
     - 2.87
     - 0.14
     - 0.226
     - 9.01
     - 1.000
     - 18.26
     - 95.2
     - 0.33
   * - ff_cold
     - ff, 1.98 V, -40 C, low
     - 24.06
     - -11.41
     - 1.0050
     - 1.67
     - 0.21
     - 0.002
     - 6.35
     - 1.000
     - 19.85
     - 61.2
     - 0.58
   * - fs_hot
     - fs, 1.98 V, 85 C, low
     - 22.04
     - -13.61
     - 1.0059
     - 2.75
     - 0.24
     - 0.204
     - 9.75
     - 1.000
     - 20.44
     - 90.8
     - 0.70
   * - fs_hot_rc_high
     - fs, 1.98 V, 85 C, high
     - 19.19
     - -17.15
     - 1.0140
     - 3.03
     - 0.40
     - 0.204
     - 7.11
     - 1.000
     - 17.68
     - 86.3
     - 0.72
   * - ss_rc_low
     - ss, 1.62 V, -40 C, low
     - 20.23
     - -13.33
     - 1.0061
     - 2.03
     - 0.29
     - 0.002
     - 6.73
     - 1.000
     - 17.94
     - 61.0
     - 0.24
   * - sf_cold_rc_low
     - sf, 1.62 V, -40 C, low
     - 21.45
     - -12.17
     - 1.0060
     - 1.92
     - 0.21
     - 0.002
     - 6.34
     - 1.000
     - 18.68
     - 62.4
     - 0.21
   * - ff_rc_high
     - ff, 1.98 V, 85 C, high
     - 18.91
     - -15.81
     - 1.0159
     - 2.88
     - 0.37
     - 0.419
     - 6.88
     - 1.000
     - 16.92
     - 91.1
     - 0.65
   * - fs_cold
     - fs, 1.62 V, -40 C, high
     - 17.30
     - -16.34
     - 1.0126
     - 2.22
     - 0.41
     - 0.002
     - 4.74
     - 1.000
     - 15.03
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
     - -6.02
     - -14.63
     - 1.0073
     - 3.28
     - 0.38
     - 0.241
     - 0.51
   * - ff_cold
     - -5.08
     - -11.01
     - 1.0070
     - 1.59
     - 0.39
     - 0.002
     - 0.35
   * - fs_hot
     - -6.05
     - -12.79
     - 1.0071
     - 3.15
     - 0.37
     - 0.228
     - 0.51
   * - fs_hot_rc_high
     - -5.75
     - -11.89
     - 1.0069
     - 2.95
     - 0.63
     - 0.229
     - 0.37
   * - ss_rc_low
     - -5.71
     - -12.46
     - 1.0075
     - 2.04
     - 0.36
     - 0.002
     - 0.37
   * - sf_cold_rc_low
     - -5.19
     - -12.16
     - 1.0075
     - 1.76
     - 0.38
     - 0.002
     - 0.36
   * - ff_rc_high
     - -5.54
     - -12.68
     - 1.0069
     - 2.93
     - 0.65
     - 0.450
     - 0.38
   * - fs_cold
     - -5.36
     - -10.70
     - 1.0069
     - 1.84
     - 0.64
     - 0.002
     - 0.25
