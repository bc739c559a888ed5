Wiring capacitance of the drawn core
====================================

The core is drawn with metal1 only where a source or drain strip meets its own plate, 0.2 um clear
of the other net's plate. M1's drain plate runs along the middle of the fingers on metal2 and
metal3, with the two source plates at the finger ends, so that the gate buses face source metal
only. R1 sits above Cc, so d1 runs from M1 through Cc to R1 without crossing the gate bus, and d2
is a short link on metal3 between M2 and M3. The extraction puts about 200 fF on G1 (148 fF of it
to RFIN, in parallel with C1), 88 fF on d1 and 61 fF on d2.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 of the drawn core
   * - tt
     - 21.24 dB
   * - ss
     - 17.83 dB
   * - ss_hot
     - 18.83 dB
   * - ff
     - 22.14 dB
   * - sf_cold
     - 18.29 dB

These come from the sp_core bench in the sign-off run on signoff/bowvane_rf.toml of commit a10d7d9
(signoff's capacitance-only extraction of the core with the bypass drawn, reference and bias as
schematics). The second row of poly contacts along M1's gate bars (112 contacts at each end in
place of 30) lowers the calculated gate resistance from 5.2 to 3.2 ohm.

The first drawing passed DRC and LVS but lost about 5 dB of S21 against the schematic. The core's
own bench gave 19.0 dB at tt where the schematic gave 23.9 dB, and the extraction put 200 fF on
G1, 130 fF on d1 and 124 fF on d2. Removing the wire capacitance of one net at a time in the
extracted netlist at tt gave back 2.7 dB on d2, 1.6 dB on d1 and 1.3 dB on G1. Most of it came
from inside the finger arrays. The kit's transistor generator puts metal1 along the whole length
of every source and drain strip, so neighbouring strips coupled through their metal1 sidewalls as
well as their li, and the drain plates crossed the source strips. The gate buses also ran beside
drain metal, which added gate-drain capacitance, the most costly kind at M1 because of the Miller
effect. The second drawing, the present one before the bypass was added, gave back about 2 dB
at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, schematic
     - S21, first drawing
     - S21, second drawing
   * - tt
     - 24.11 dB
     - 19.49 dB
     - 21.53 dB
   * - ss
     - 21.49 dB
     - 16.57 dB
     - 18.63 dB
   * - ss_hot
     - 21.48 dB
     - 16.72 dB
     - 18.77 dB
   * - ff
     - 24.63 dB
     - 20.50 dB
     - 22.36 dB
   * - sf_cold
     - 21.64 dB
     - 16.81 dB
     - 18.91 dB

These come from the sp_core bench through signoff sim, with the reference and bias on the
schematic as they stood before the bias chain was trimmed for its replica, run back to back on
the two drawings. The remaining 2.6 dB at tt is wire capacitance that the kit's device layout
fixes: coupling between neighbouring contact strips (about 0.3 fF a pair), M4's gate poly over the
substrate and Cc's bottom plate on d1.
