The whole macro drawn
=====================

bowvane_macro places the three drawn leaves in one cell of 245 by 169.7 um (0.042 mm2). The RF core
sits on top, against the ring on three sides, so that its own VSS ring joins the macro's ring on
metal 2 along its whole left, top and right edges. The bias sits under the core's left part and the
reference to the bias's right, 8 um apart. The ring band is 5 um wide, VSS on metal 2 with VDD on
metal 5 over it, and each lower leaf takes its VDD and VSS on metal 4 straps of 4 um from its bottom
edge. Signals between leaves run on metal 4 risers and metal 3 tracks in a 12.2 um channel under
the core, one track a net, ordered by the script so that a riser coming down from the core never
shares a column with one coming up from below. PD and GS rise from the macro's bottom edge through
the gap between the bias and the reference.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Configuration
     - Row on the leaf alone
   * - bowvane_rf
     - 206 by 65.5
     - signoff/bowvane_rf.toml
     - s21_core, at least 10 dB
   * - bowvane_bias
     - 106 by 70
     - signoff/bowvane_bias.toml
     - trim_loop_margin, at least 45 deg
   * - bowvane_ref
     - 113 by 28.5
     - signoff/bowvane_ref.toml
     - iref, 6.75 to 18 uA
   * - bowvane_macro
     - 245 by 169.7
     - signoff/bowvane_macro.toml
     - s21_macro, at least 10 dB, and the LEF check

The macro's script reads each leaf's port shapes from its .mag, so a leaf can move its pins without
an edit to the macro. Its inner nets are labelled in the top cell, so the flat extraction names them
G1, G2, VS4, VBP, VBN and IREF as the schematic does; every other net of a leaf comes out as
INSTANCE_NET (xrf_d1). signoff rewrites a plain deck's probe v(xdut.x1.n) only where the drawn cell
is the deck's own instance, and here the macro sits inside the top subcircuit, so the benches that
probe a leaf's inner net run as command benches, which rename such probes the same way. The trim
loop's injection source was a zero-volt source whose current a probe read by name; the flat macro
gives a source no name that a probe can reach, so its current is now read across a 1 ohm resistor
in series.

Three traps of the tools met while drawing:

- The kit's device generators name their cells by a random suffix from the same seed in every Magic
  run, so two leaves drew cells of one name with different contents. Each leaf's script now prefixes
  its generated cells with the leaf's name before it saves.
- Magic exits with status 0 when a script stops on a Tcl error. make layout deletes build/layout
  first and tests that each GDS and the LEF exist, so a script that stops fails the build.
- Magic's antenna check works layer by layer. A planted metal 3 plate joined to GS through a via to
  metal 4 gave no violation, since the plate reaches no gate while metal 3 is etched. The planted
  case is therefore a comb on metal 4 (tests/faults/antenna_comb.patch), which gives an effective
  ratio of 1661 against 400.

Drawing the reference and the bias moved these figures from the sign-off run of commit 5d86a53
(reference and bias then as schematics) to the CI run of commit 91d91cd on a clean clone: the least
S21 from 17.45 to 17.05 dB (ss), the worst S11 from -13.17 to -12.70 dB (ff), the highest NF from
3.24 to 3.33 dB (ss_hot), the trim loop's phase margin from 57.1 to 52.6 deg (ss), the worst wake
over mismatch from 0.76 to 0.83 us (ss, sample 7), and the worst low-gain S11 from -12.25 to
-11.14 dB (sf_cold). The bias's own runs put the loop's loss at about 4 deg of the layout's wiring
(57.9 deg with the bias's schematic against 53.7 deg drawn, at tt). Every row holds at every corner.
