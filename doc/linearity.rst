Linearity
=========

In high gain the source follower limits linearity. Its sink carries about 2 mA at tt, so RFOUT
can swing only about 100 mV below rest into 50 ohm, and OIP3 stays between -8 and -2 dBm over
the corners. IIP3 is OIP3 less the gain, and the input 1 dB compression point lies about 9 dB
below IIP3. Below the band the gain is higher, so a 0.9 GHz tone compresses the amplifier 1.5 to
5.3 dB earlier than an in-band one.

In low gain the amplifier is off and the bypass carries the signal. The bypass barely compresses
up to -4 dBm, and its third-order products come mostly from the two series switches. The limit
in low gain is M1 instead. It is held off with its gate near VSS and its drain at VDD, and C1
couples RFINC's swing onto its gate, so its gate-drain voltage is the supply plus the gate's
negative swing. The largest input at which that voltage stays within VDD + 0.2 V is given below
and in the datasheet.

Benches
-------

``make linearity`` runs the benches of linearity/bowvane_linearity.toml at tt, ff, sf_cold and ss,
outside CI. Every bench runs the whole circuit on signoff's extraction with M1's calculated gate and
source resistance, and drives the tones through 50 ohm into a 50 ohm load with 150 fF at each
pad. Each level starts from the operating point. ``python3 -m bowvane.linearity summary`` then
writes one row for each figure (linearity.csv) and one for each level of the low-gain sweep
(levels.csv). The run behind the datasheet's linearity tables was made on the whole macro's
extraction (circuits and layout of commit 91d91cd, 20 runs in 39 minutes on 8 cores); the tables
below come from earlier runs on the core alone extracted, as each names.

.. list-table::
   :header-rows: 1

   * - Bench
     - Mode
     - Stimulus
     - Figures
   * - twotone
     - high gain
     - 2.435 and 2.445 GHz, -60 to -48 dBm a tone in 4 dB steps
     - IIP3 and OIP3 on the 1:1 and 3:1 lines, the worse sideband
   * - compression
     - high gain
     - 2.44 GHz, -50 to -22 dBm in 1 dB steps
     - input and output 1 dB compression points
   * - compression_0g9
     - high gain
     - 0.9 GHz, -56 to -28 dBm in 1 dB steps
     - the same at 0.9 GHz
   * - twotone_low
     - low gain
     - 2.435 and 2.445 GHz, -21 to -13 dBm a tone in 2 dB steps
     - third-order products at the top level, and the intercept read at each level
   * - compression_sweep_low
     - low gain
     - 2.44 GHz, -40 to -4 dBm in 1 dB steps
     - gain drop at -4 dBm, M1's peak gate and gate-drain voltage at each level, and the
       largest input within VDD + 0.2 V
   * - compression_low
     - low gain
     - 2.44 GHz at -40 dBm, then at -10 dBm
     - the compression_low row, run in sign-off

The tones and their products are fitted by least squares on the simulator's own time points over
a whole number of periods (200 ns for two tones, 20 periods for one). The twotone bench refuses
an intercept when the third-order product rises more than 0.3 dB/dB away from 3. The
twotone_low bench refuses its figures when the tones pass at more than 0.05 dB/dB away from 1,
or when the products rise at under 2 dB/dB and so lie at the simulator's floor. The low-gain
benches use trapezoidal integration in fixed 10 ps steps, because the gear method of the sign-off
options took 0.04 dB off the tone at tt. At tt, 5 ps steps moved the compression_low gains by
0.005 dB and their difference by under 0.001 dB, and 24 ns of settling in place of 4 ns moved
them by under 0.001 dB.

High gain
---------

The figures come from ``make linearity``'s benches, run through ``signoff sim`` at the four
corners on the circuits and layout of commit 682a3bf (core extracted, M1's calculated
resistance added).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - IIP3
     - IM3 slope
     - OIP3
     - Input P1dB
     - Gain at 0.9 GHz
     - Input P1dB at 0.9 GHz
   * - tt
     - 20.81 dB
     - -24.04 dBm
     - 3.02
     - -3.23 dBm
     - -33.20 dBm
     - 26.42 dB
     - -36.78 dBm
   * - ff
     - 21.71 dB
     - -23.93 dBm
     - 3.01
     - -2.21 dBm
     - -33.32 dBm
     - 23.84 dB
     - -34.83 dBm
   * - sf_cold
     - 17.87 dB
     - -25.98 dBm
     - 2.98
     - -8.12 dBm
     - -34.91 dBm
     - 25.24 dB
     - -39.67 dBm
   * - ss
     - 17.40 dB
     - -25.15 dBm
     - 2.99
     - -7.74 dBm
     - -33.81 dBm
     - 24.93 dB
     - -39.10 dBm

Low gain
--------

The same run gives the low-gain figures below. The twotone_low bench was run again with its
final levels on the same circuits, and its folders replace those of the first run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - IM3 at -13 dBm a tone
     - IM3 slope
     - Intercept read at each level
     - Gain drop at -4 dBm
     - M1 peak VGD at -4 dBm
     - Largest input within VDD + 0.2 V
   * - tt
     - -5.27 dB
     - -58.1 dBc
     - 2.60
     - +14.6 to +16.1 dBm
     - 0.055 dB
     - 2.140 V
     - -8.45 dBm
   * - ff
     - -5.65 dB
     - -54.4 dBc
     - 2.87
     - +13.6 to +14.2 dBm
     - 0.079 dB
     - 2.333 V
     - -8.67 dBm
   * - sf_cold
     - -4.68 dB
     - -62.0 dBc
     - 2.69
     - +16.7 to +18.0 dBm
     - 0.041 dB
     - 1.942 V
     - -8.09 dBm
   * - ss
     - -5.20 dB
     - -60.9 dBc
     - 2.45
     - +15.2 to +17.5 dBm
     - 0.049 dB
     - 1.945 V
     - -8.12 dBm

In low gain the third-order products rise at 2.4 to 2.9 dB/dB, not 3, so no IIP3 is drawn
through the levels. The table gives the products at the top level (two tones of -13 dBm, -10 dBm
together) relative to the output tones, and the range of the intercept that each level reads on
its own. The slope stays under 3 from -28 to -19 dBm a tone as well (2.6 to 2.8 dB/dB at tt with
reltol 1e-7), and the products below -21 dBm a tone depend on the simulator's tolerances (1.5 dB
at -24 dBm between reltol 1e-4 and 1e-6), so the levels start at -21 dBm. With the two series
switches replaced by 120 ohm resistors in a copy of the netlist, the products at -22, -19 and
-16 dBm a tone fell by 7.1, 4.3 and 3.6 dB (tt, reltol 1e-6), so the switches make most of them. The cause of the
slope below 3 was not isolated further. Above -13 dBm a tone the slope rises past 3 as M1's
gate nears conduction on the envelope's peaks (3.1 to 3.2 dB/dB from -12 to -10 dBm a tone at tt,
ff and sf_cold, in an earlier run of the bench at -18 to -10 dBm a tone).

M1's gate-drain voltage crosses VDD + 0.2 V between -8.7 dBm (ff) and -8.1 dBm (sf_cold), about
1.3 dB above the -10 dBm that the low-gain rows stop at. At tt the gate's peak is 0.22 V at
-10 dBm and 0.42 V at -4 dBm, and the gate-drain voltage grows by about 0.02 V a dB near
-10 dBm. levels.csv holds both voltages at
each level and corner.

The compression_low row
-----------------------

The row holds the gain of a -10 dBm tone in low gain to within 1 dB of that of a -40 dBm tone.
Its bench prints both gains, the levels that it drove, and M1's peak gate and gate-drain voltage
at -10 dBm. The table comes from the compression_low bench through ``signoff sim`` at the five
sign-off corners, on the circuits and layout of commit 682a3bf (core extracted, M1's calculated
resistance added).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at -40 dBm
     - Gain drop at -10 dBm
     - M1 peak gate voltage
     - M1 peak gate-drain voltage
     - VDD + 0.2 V
   * - tt
     - -5.259 dB
     - 0.018 dB
     - 0.220 V
     - 1.965 V
     - 2.00 V
   * - ss
     - -5.195 dB
     - 0.018 dB
     - 0.207 V
     - 1.779 V
     - 1.82 V
   * - ss_hot
     - -5.767 dB
     - 0.027 dB
     - 0.217 V
     - 1.767 V
     - 1.82 V
   * - ff
     - -5.643 dB
     - 0.023 dB
     - 0.231 V
     - 2.149 V
     - 2.18 V
   * - sf_cold
     - -4.678 dB
     - 0.014 dB
     - 0.201 V
     - 1.779 V
     - 1.82 V

The model's IIP3
----------------

The model's limiter is fitted to the compression of G2 to RFOUT alone. Read by the same two-tone
bench and code, its IIP3 was -23.56 dBm at tt against the transistors' -24.08 dBm, and within
1.4 dB of theirs at ff, ss and sf_cold (model bench in the sign-off run of commit 25d5e41, and
``make linearity``).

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
25d5e41. With the whole macro drawn they are -21.34 dBm (ss_hot) and -24.43 dBm (sf_cold) in the CI
run of commit 91d91cd. The gain
step for strong signals, a mode planned after the specification, is the way to a higher IIP3.
