Simulation notes
================

These are traps of ngspice 45 met while building the benches. They are not design failures, but each
one cost a wrong or missing figure once.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Seen
     - Cause
     - Action in the benches
   * - ngspice ends with a segmentation fault and no output
     - an ``op`` followed by an ``sp``, or two ``sp`` analyses, in one control block
     - the sp bench runs one ``sp`` sweep, then the ``op`` for vd2 and vds5
   * - wrs2p writes no file
     - no ``.csparam Rbase``
     - ``.csparam Rbase=50`` in the sp bench
   * - supply current rings by about 1.2% from point to point when settled
     - trapezoidal integration
     - ``method=gear`` for every simulation
   * - the transient tone is sampled at 20 to 30 ps steps, too coarse for a resampled DFT
     - no global step limit, by design
     - the tone's amplitude is a least-squares fit on the simulator's own time points
   * - a 6 dB pad reads 9 dB of noise figure
     - the load resistor's own noise
     - the noise and nfmin benches load RFOUT with a noiseless 50 ohm
   * - a hand-run deck of the macro draws 9.96 mA at tt where the bench gives 6.71 mA
     - without ``ngbehavior=hsa`` the kit's devices with ``nf`` come out wrong
     - decks run by hand get signoff's ``.spiceinit``, which sets it
   * - a corner moves a w = 4, nf = 4 device and a w = 1 device of one density differently
     - the kit scales a corner's threshold shift by the instance's total width
     - matched devices are separate instances of one size
   * - the sf corner gives the fast NMOS and the slow PMOS
     - the kit's own naming of its parameter sets
     - the slow NMOS against the fast PMOS at low supply and -40 C is run as the crossing
       fs_cold; listed in signoff/pending as sf_corner_label
   * - the noise and nfmin benches read a noise factor 0.093 above the amplifier's at every corner
     - this ngspice takes a resistor's instance ``temp`` as 27 K above the value given: a source
       resistor with ``temp=16.85`` makes the noise of 317 K whatever the circuit's temperature
     - the source resistor is noiseless and the noise factor is 1 plus the amplifier's own input
       noise over that of 50 ohm at 290 K; NF at tt fell from 2.66 to 2.44 dB (noise bench,
       extracted + R, Lg 6.6 nH)
   * - the Verilog-A model's S21 came out 2.4 dB above the fitted network's
     - OpenVAF drops one of two contributions written as ``c * ddt(V(x))`` on the same voltage, so
       the capacitance of g2 to VSS had no effect beside m2's transcapacitance
     - every capacitance in the model is written as ``ddt(c * V(...))``
