Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked failing cases
by hand and with small-signal nodal models, and no circuit was simulated (rows 1 to 8). The first cut
was then read as netlists and run at crossings, and the plan's sections on bias over process skew,
linearity and layout were reviewed by hand and from the recorded S-parameters (rows 9 to 15). Rows 16
to 18 were found while building the first cut. Rows 19 to 25 come from the same kind of review of
the trim loop that replaced M1's fixed mirror, by a reviewer who had no part in it and who ran
the benches and small decks of their own at the corners, the crossings and over mismatch. Rows 26
to 28 come from a review of the gain step's plan by one reviewer who had no part in it, by hand,
by ladder models on the recorded S-parameters and by two short ngspice runs of an off amplifier
with a trial bypass at tt. Rows 29 to 37 come from drawing the whole macro: each names a matching
choice in the drawn reference and bias that a slip in their layout scripts would break, or a hazard
of joining the leaves, with the run that covers it. Row 38 comes from reading the documents against
the benches. Each row gives the failing case, its severity, the fix and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Below the tank's resonance M1's load is inductive, and the Miller path through Cgd gives the
       gate a negative series resistance of 50 to 150 ohm between 0.2 and 1.4 GHz, far above the
       loss of Lg. S11 exceeds 1 and mu is negative.
     - high
     - R1, a res_high_po in series with L2, makes the drain load resistive below f0. Damping at the
       gate was rejected because it costs over 1 dB of NF.
     - stability row at every corner; ``make size`` prints the least Re[Z] at RFIN
   * - 2
     - With the gate and the load of M2 both set by diode replicas, M2's drain settles below what the
       follower and its sink need at ss, 1.62 V, -40 C, and S21 collapses.
     - high
     - RB2 takes M2's gate bias from the follower's source, so the DC loop sets the drain at
       VGS2 + VGS4. A small offset current into G2 lowers it by ix RB2 (see Gain-stage headroom).
     - s21, function and s21_mismatch rows at ss and ss_hot; vd2 and vds5 printed by the sp bench
   * - 3
     - The lossless formula for Re[Zin] ignores the real part of the drain load (gds1, the loss of
       L2 and R1, M2's Miller conductance) and makes M1 too wide. The review put the error at 50 to
       90%. In the core as built it is 2.2 times (57.8 against 26.1 ohm, rezin bench, schematic, tt).
     - medium
     - The sizing script computes the gate admittance from the complex drain admittance and
       prints Qf and Ceff with Ceff from the drain susceptance. Its run on the present core shows
       the drain load's conductance at 2.3 times its susceptance, because R1 dominates, so the
       lossless formula is 2.2 times too high at tt (57.8 against 26.1 ohm).
     - rezin row at tt
   * - 4
     - The stage budgets added to 12 dB, gm follows RB in every stage, and the slow, hot, res-high
       corner, where gain is lowest, was not simulated.
     - medium
     - Corner ss_hot added. Gain target of 15 dB or more at tt on the schematic.
     - s21 and function rows at ss_hot
   * - 5
     - A one-shot whose timing capacitor resets through its own resistor gives no bypass pulse after
       a short PD-high glitch, and an edge-triggered start-up leaves the reference at zero after a
       glitch or a slow supply ramp.
     - medium
     - Timing MIM reset by a PD-driven switch. Level-sensitive start-up.
     - wake row (worst of a clean wake and wakes after 20 ns and half-width PD pulses); startup row;
       planted fault startup_dead
   * - 6
     - Charge injection at the bypass release was budgeted against G1 rather than against the
       supply current, which must settle to 2%.
     - medium
     - Injection under 1 mV on G1 (dummy switches, small devices), R2 (C1 + Ct) under 0.5 us.
     - wake and wake_mismatch rows
   * - 7
     - With L2 alone to the supply, M1's drain sits near 1.93 V at ff and a strong tone takes VDS
       above 1.98 V.
     - medium
     - R1 drops the drain by its DC current.
     - function bench figure vds1_peak at every corner
   * - 8
     - A 10 ps step limit over the wake and the tone, and a slow start-up ramp at sub-ns steps,
       overrun CI's time.
     - medium
     - No global step limit. The tone starts after the wake and the ramp runs on the error control.
       The tone's amplitude is fitted on the simulator's own time points.
     - CI time; the rezin command bench prints sizing_cpu_s
   * - 9
     - At sf (in this kit's models a fast NMOS against a slow PMOS, single devices at 27 C),
       1.62 V, -40 C, res and cap high the first cut's reference left strong inversion. The
       voltage across RB was 41 mV against 77 mV at tt, M1 ran at 1.5 mA, S21 was 14.4 dB and 2 of
       20 mismatch samples fell below 10 dB. At fs, 1.98 V, 85 C, res and cap low it was 116 mV and
       the supply current 10.9 mA.
     - high
     - Corner sf_cold added to the locked rows. The pair's devices are now separate 5 um fingers
       of M1, because the kit shifts a device's threshold at a corner by the instance's total
       width, and M1's bias is trimmed at M1's own drain voltage. See Reference pair at skewed
       corners. At sf_cold the voltage across RB went from 41 to 58 mV and S21 on the schematic
       from 16.4 to 21.4 dB, and over 20 samples on the extracted core the least S21 went from
       13.9 to 15.5 dB. At fs, 1.98 V, 85 C it went from 116 to 91 mV.
     - every row at sf_cold; row s21_mismatch_sf_cold; the sp bench prints vrb_mv, vds_unit,
       vds_k, vpg and idd_ma at every corner and crossing; the slow NMOS against the fast PMOS,
       cold, is the crossing fs_cold, where every row holds
   * - 10
     - With the cascode gates on ng, each pair unit's VDS is the difference of two gate-source
       voltages at one current, below VDSsat in strong and weak inversion alike.
     - medium
     - The cascode gates sit on their own node vc, one gate-source voltage above pg less the
       drop of two RB units, so the pair's VDS grows with the supply.
     - vds_unit and vds_k printed by the sp bench at every corner and crossing
   * - 11
     - Neither configuration accepts a netlist with added ideal resistors as the extraction, so
       M1's gate and source resistance would be lost from the judged rows.
     - high
     - The sp, noise and function benches are command benches that insert the calculated
       resistors into a copy of signoff's extraction and run the same decks. The core's own
       configuration runs s21_core on the plain extraction.
     - sp, noise and function rows on the extracted core with the calculated resistance
       (rgate_calc_ohm and rsource_calc_ohm printed); row s21_core
   * - 12
     - The least S11 lay at 2.24 to 2.30 GHz on the schematic, below the band, and the drawn
       gate's capacitance moves it lower. The crossing ff, -40 C, 1.98 V would miss -7 dB.
     - medium
     - Lg chosen against the extracted gate capacitance, 6.6 nH in place of 8 nH, which puts
       the least S11 at 2.44 GHz at tt with the core extracted. Lg was later raised to 7.6 nH
       for the noise match, keeping 2.8 dB of margin on s11_ff_cold.
     - s11 row at every corner on the extracted core; row s11_ff_cold
   * - 13
     - The plan's port list of the drawn core had no PD, so the switch that holds M2's drain low
       would be unlabelled or dropped.
     - medium
     - PD is a port of bowvane_rf, labelled on metal4 on the edge that faces the bias block.
     - lvs of bowvane_rf; ipd row with PD raised after normal operation
   * - 14
     - A bench probe of an inner net crashes under a layout fault unless that net is labelled in
       the top cell.
     - low
     - d1 and d2 are labelled on metal3. The layout fault is one that lvs catches on its own.
     - the layout fault cc_unflipped
   * - 15
     - The IIP3 of about -24.5 dBm at tt is far below a 2.4 GHz receiver's need, because the
       follower's 2 mA sink limits RFOUT's swing into 50 ohm.
     - medium
     - Recorded as a figure of the datasheet on the transistors. The gain step for strong
       signals is a later mode.
     - not built yet: make linearity and the datasheet, listed in signoff/pending
   * - 16
     - In power-down G2 is pulled low and VBP high, so nothing sets M2's drain, which can stay
       high and leave the follower conducting into G2's pull-down. A power-down bench that
       starts with PD high solves that node from leakage alone and passes.
     - medium
     - A small switch in bowvane_rf pulls M2's drain to VSS while PD is high. The pd bench
       raises PD after normal operation.
     - ipd row at every corner
   * - 17
     - A capacitance-only extraction hides M1's gate poly and source wiring resistance, which
       cost S21 and add noise.
     - medium
     - The resistance is calculated from the drawn fingers and wiring and the kit's sheet and
       contact values (row 11).
     - sp and noise rows with the calculated resistance
   * - 18
     - S21 mismatch was run only at tt and ss, while ss_hot had the least gain of the first
       corners.
     - medium
     - A project row runs S21 over 20 fixed-seed mismatch samples at ss_hot.
     - row s21_mismatch_ss_hot
   * - 19
     - While the bypass switches are closed in the wake, g1r carries C1 and M1's gate, and the
       trim loop's margin fell to 35.7 to 38.9 degrees. G1 overshot by 15% and the supply current
       peaked at 12.8 mA at ff.
     - medium
     - One RB unit in series with the bypass switch adds a zero with C1. The margin is 57.8 to
       62.3 degrees with the switches held closed. The wake at ss grows from 0.38 to 0.51 us.
     - row trim_loop_margin_bypass at every corner; wake row
   * - 20
     - At ff, -40 C, 1.98 V, res high the trim needed only 2.2 uA and fell to zero in one
       mismatch sample, which opens the loop.
     - low
     - The base current into g1r is cut from 16/16 to 12/16 of the mirror's unit.
     - row trim_loop_margin; s11_ff_cold
   * - 21
     - At sf_cold the amplifier's sense input had 42 mV of saturation margin and left
       saturation in 2 of 20 samples, with the loop's gain spread from 15 to 42 dB.
     - low
     - xtrim doubled to 96 um, which lowers its gate drive and lifts the amplifier's output.
     - row trim_loop_margin at sf_cold
   * - 22
     - The amplifier's tail runs below saturation at ff, 1.62 V, 85 C (31% low), and the loop
       still has 45 dB of gain there.
     - low
     - None. The input common-mode range can't serve this case and row 21 together.
     - the crossing run at ff_low
   * - 23
     - At ss and 1.62 V the R2 bypass switch has 31 to 63 kohm of on-resistance, so G1 does not
       charge in tens of ns there as the plan says. The wake passes because R2 (C1 + Ct) is
       about 75 ns.
     - low
     - None. The wake rows hold at ss with 0.47 us to spare over mismatch.
     - wake and wake_mismatch rows at ss
   * - 24
     - M1's current follows one 5 um sense finger and the reference, so over 20 samples at
       sf_cold it spreads from 1.67 to 2.50 mA, as with a plain mirror.
     - low
     - None. S21 holds at 15.5 dB or more over those samples.
     - row s21_mismatch_sf_cold
   * - 25
     - The reference and bias draw 0.44 mA at tt against the 0.2 mA line of the budget, so the
       supply current is 6.7 mA against 6.5 mA.
     - low
     - The budget's line is raised. The whole stays far below the 13 mA limit and the 8 mA
       ceiling of the plan.
     - idd row
   * - 26
     - In low gain the input swing was taken as that of 50 ohm. With Lg at 7.6 nH a matched RFINC
       presents about 38 - j116 ohm and swings 0.24 V peak at -10 dBm and 0.75 V at 0 dBm. G1
       follows through C1, the off M1 conducts on the peaks from about -3 dBm, and with its drain at
       VDD its gate-drain voltage reaches 2.2 V at -10 dBm at ff.
     - high
     - The low-gain rows stop at -10 dBm. The compression bench prints M1's peak gate and
       gate-drain voltages, and the datasheet gives the largest input that keeps the gate-drain
       voltage within VDD + 0.2 V.
     - compression_low row at every corner; ``make linearity`` in low gain
   * - 27
     - Switches at RFINC make the low-gain match impossible: their capacitance sits where the
       impedance is about 120 ohm, and Cb can cancel reactance only. A trial with 150 um switches
       first gave -2.3 dB of S11 for every Cb from 0.25 to 0.62 pF, and their diffusions would be
       forward biased on the swing.
     - high
     - The bypass runs RFINC, Cb, series switch, shunt switch, series switch, RFOUT, with Cb near
       0.4 pF. Each series switch has its own gate driver, because one shared gate node coupled
       RFOUT back to RFIN and took mu at 0.1 GHz below 1 (0.9986 at tt on the schematic).
     - s11_low, s21_low and stability_low rows at every corner
   * - 28
     - A pull-down of about 1 kohm on G1 in low gain takes about a quarter of the bypass's input
       power through C1 (1.1 dB of S21, 1.3 dB of NF), and the low-gain current was taken as
       0.2 mA.
     - medium
     - M1 is turned off from its replica side, so G1 is held through R2's 20.8 kohm. The low-gain
       rows ask S21 of -8 to 0 dB and NF of at most 8 dB. The reference and the bias keep
       running, so low gain draws 0.36 mA at tt (idd_low row, commit a10d7d9).
     - nf_low and s21_low rows at ss_hot and every corner; idd_low row at tt
   * - 29
     - The reference's 1x and K units are fingers of M1 whose ratio sets gm. A slip that put the two
       1x units at one end of the row would give the 1:4 ratio a gradient error that no corner run
       shows, since the models carry no gradient.
     - medium
     - The pair is one row of twelve 5 um fingers in the order d b b a b b b b a b b d, with a dummy
       at each end. The order string drives the placement in layout/bowvane_ref.tcl, and the script
       stops unless each group's centroid lies within a quarter of a slot of the row's centre.
     - make layout (the centroid check); lvs of signoff/bowvane_ref.toml; the iref row at every
       corner
   * - 30
     - RB sets gm, and R2 (C1 + Ct), the one-shot's RC and the bypass resistor must track it. A slip
       that drew RB's units, R2, RB2, the bypass resistor or the one-shot's resistor at another
       width or unit length would let the wake's timing drift from the RC that it bypasses over
       corners.
     - medium
     - Every one of them is a string of identical res_high_po units of 0.35 by 6 um, in rows with
       dummies at both ends. The one-shot's 500 um resistor became 72 units in the schematic too
       (489 kohm against 487 kohm at tt), since lvs adds series lengths. The script checks that RB's
       ten units are centred in their row.
     - lvs of bowvane_ref, bowvane_bias and bowvane_macro; wake, wake_mismatch and gain_step rows at
       every corner (wake at ss 0.404 us before and 0.402 us after the change, wake bench)
   * - 31
     - The reference's PMOS mirror copies the K side's current to the 1x side and to IREF. With four
       devices of 160, 120, 40 and 17 um, no finger width divides all four, and a row that left
       xmpo's fingers apart would copy IREF through a gradient.
     - low
     - All four are drawn in one row of 4.25 um fingers at l = 1, xmpa 161.5 um, xmpb 119 um and
       xlift 42.5 um, so that xmpa still equals xmpb plus xlift. IREF rose by 0.7 to 1.8 % over the
       corners. The script checks each device's centroid within 0.15 of a slot.
     - make layout; the iref row at every corner; every row of signoff/bowvane.toml on the
       extraction
   * - 32
     - M1's current is trimmed so that the sense finger, one finger of M1 at M1's drain voltage,
       carries 1/60 of it, and the replica finger sets G1. A slip that drew them apart, or at
       another finger geometry, would trim M1 to a current that no longer scales with its own
       finger.
     - medium
     - xm1r and xsense are one generator row of 5 um fingers at l = 0.15, dummy, replica, sense,
       dummy, sharing the VSS strip between them.
     - lvs (their sizes); idd and s21 rows at every corner. Their adjacency is read from
       layout/bowvane_bias.tcl, and no run checks a gradient
   * - 33
     - The trim amplifier's input pair and its mirror load set the offset between sense and target.
       A slip that drew either pair as two blocks would add a gradient offset to M1's trimmed
       current.
     - low
     - The input pair is drawn as sense, target, target, sense in 2.5 um fingers with dummies, and
       the load as ABBA four times with dummies. The script checks the load's centroids.
     - make layout; trim_loop_margin and trim_loop_margin_bypass rows at every corner; idd row
   * - 34
     - The sense and target load strings' ratio sets M1's current. A slip that drew them as two
       separate strings would put the ratio at the mercy of a gradient.
     - medium
     - The 8 sense and 16 target units are interleaved target, sense, target eight times between
       dummies, so both strings share the row's centre.
     - lvs (unit counts and sizes); idd and s21_mismatch rows. The interleave is read from
       layout/bowvane_bias.tcl, and no run checks a gradient
   * - 35
     - The bias's NMOS mirror from IREF (l = 2) and its PMOS mirror (l = 1) set M3, M5, the trim's
       base current and G2's offset. A slip in either row's order would skew one copy against the
       others.
     - low
     - Each mirror is one interdigitated row with dummies. The PMOS row is symmetric, and in the
       NMOS row xmnin, xmn3 and xmnp share the centre while xtarget's odd ninth finger sits at the
       end. The script checks both orders' centroids.
     - make layout; s21 and idd rows at every corner
   * - 36
     - The macro's wires between leaves load rf nodes. G1 is M1's gate, and every femtofarad there
       lowers the match's centre frequency (about 0.8 dB of S11 at 2.48 GHz for each 20 fF); G2 and
       VS4 are M2's gate and the follower's output.
     - medium
     - G1 leaves the core on its left edge and runs 1 um wide on metal 4 down the side gap to its
       track; G2, VS4, VBP and VBN run on metal 4 risers and metal 3 tracks in the channel under the
       core, each net on its own track, ordered so that no riser from above crosses one from below.
     - s11, s21, s11_ff_cold and s21_macro rows on the whole macro's extraction at every corner
   * - 37
     - PD and GS reach only gates in the macro and no diffusion, so a long wire on them collects
       charge during etch with no path but thin gate oxide. signoff runs no antenna rules.
     - medium
     - Their risers are 0.8 um wide, and make check runs Magic's antenna check on the
       whole macro, which fails on any violation.
     - make antenna in make check (no violation); tests/test_antenna.py, where the planted
       antenna_comb patch is reported
   * - 38
     - Documents omitted the 150 fF pads behind every RF row and called RFOUT AC coupled; low gain
       needs RFOUT returned to VSS at dc.
     - medium
     - Stated in the README, datasheet and crossings note.
     - no run; documents only
