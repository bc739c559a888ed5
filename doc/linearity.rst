Linearity and the model's IIP3
==============================

The whole circuit's linearity is measured outside CI by ``make linearity``
(linearity/bowvane_linearity.toml). Two tones at 2.435 and 2.445 GHz at -60 to -48 dBm a tone give
IIP3 from the 1:1 and 3:1 lines, and one tone at 2.44 GHz from -50 to -22 dBm gives the input 1 dB
compression point. Both benches run on the extracted core with M1's calculated gate and source
resistance. The figures and the run that made them are in the datasheet.

The follower limits both. Its sink carries about 2 mA at tt, so RFOUT can swing only about 100 mV
below rest into 50 ohm, and OIP3 stays near -3 dBm. IIP3 is OIP3 less the gain, near -24 dBm at tt
with 20.9 dB of S21, and P1dB lies about 9 dB below it. The model's limiter is fitted to the
compression of G2 to RFOUT alone. Read by the same two-tone bench and code, its IIP3 is -23.56 dBm
at tt against the transistors' -24.08 dBm, and within 1.4 dB of theirs at ff, ss and sf_cold (model
bench in the sign-off run of commit 25d5e41, and ``make linearity``).

The stretch row model_iip3 asks for at least -10 dBm. With S21 held at 10 dB or more at ss, and
about 3.5 dB more at tt, that is an OIP3 of +3.5 dBm or more at tt, about 0.47 V of swing into
50 ohm. A class-A follower needs roughly 9 mA of sink current for it, where the supply current row
leaves 6.2 mA above the present 6.8 mA. Three changes were tried on the bias, each a scratch copy run
through the model and idd benches at tt with the core extracted and M1's calculated resistance. The
model's IIP3 in this table comes from the model bench's first two-tone deck (2.44 and 2.45 GHz, -45
to -35 dBm a tone), which read -23.81 dBm for the present design where the two-tone bench of
``make linearity`` reads -23.56 dBm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Model IIP3 at tt
     - S21 at tt
     - Supply current at tt
   * - present design
     - none (sign-off run of commit 4008d0d)
     - -23.81 dBm
     - 20.90 dB
     - 6.78 mA
   * - 1
     - m5's mirror ten times wider (xmp5 at 160 um), Lg 6.6 nH
     - -22.19 dBm
     - 22.98 dB
     - 12.67 mA
   * - 2
     - m5's mirror 2.5 times wider (xmp5 at 40 um)
     - -22.42 dBm
     - 21.91 dB
     - 7.87 mA
   * - 3
     - the gain stage at half its current (xm3r at 4.32 um), less gain
     - -23.22 dBm
     - 17.33 dB
     - 6.17 mA

Ten times the follower's current gains only 1.6 dB, because the gain stage's own swing at M2's
drain then limits, and halving the gain stage's current costs 3.6 dB of gain for 0.6 dB of IIP3.
The row is out of reach at this gain and current and stays in signoff/pending as unmet, with its
best figure of -21.99 dBm (ss_hot) and its worst of -24.78 dBm (ff) in the sign-off run of commit
25d5e41. The gain
step for strong signals, a mode planned after the specification, is the way to a higher IIP3.
