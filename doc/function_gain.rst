Transient gain against S21
==========================

The function bench drives a -30 dBm tone at 2.44 GHz and reads the transient gain with
trapezoidal integration. It reads about 2.2 dB under S21 at tt, because the tone lies about 3 dB
above the input 1 dB compression point, and the row holds with over 4.9 dB of margin at every
corner (see the README's results table for the run). In low gain the bypass takes the strong
signals instead, and its compression is a row of its own (compression_low).

The bench first gave 19.0 dB at tt where the sp bench gave 22.1 dB. Two causes were found by running
the same bench at lower tone levels (function bench through signoff sim, tt, schematic, before the
offset current and the reference pair took their present sizes).

.. list-table::
   :header-rows: 1

   * - Tone
     - Integration
     - Transient gain
   * - -50 dBm
     - gear
     - 21.53 dB
   * - -50 dBm
     - trapezoidal
     - 21.83 dB
   * - -40 dBm
     - gear
     - 21.33 dB
   * - -30 dBm
     - gear
     - 19.50 dB
   * - -30 dBm
     - trapezoidal
     - 19.63 dB

Gear integration damps a 2.44 GHz tone by about 0.3 dB at the 20 to 30 ps steps that the error
control takes, so the function bench alone uses trapezoidal integration. At -50 dBm the transient
gain is then within 0.22 dB of S21, so the two benches agree.

At -30 dBm the output tone nears the follower's limit. Its sink carries 2 mA, so the output can
swing only about 100 mV below its rest into 50 ohm, while 22 dB of gain asks for 126 mV. The tone
is compressed by about 2.4 dB at every corner.
