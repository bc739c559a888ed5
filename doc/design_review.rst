Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked failing cases
by hand and with small-signal nodal models, and no circuit was simulated. A second reading of the plan
added three cases. Each row gives the failing case, its severity, the fix and the test or run that
covers it.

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
     - stability row at every corner; ``make size`` prints re_rfin_min_ohm and mu_min_model
   * - 2
     - With the gate and the load of M2 both set by diode replicas, M2's drain settles below what the
       follower and its sink need at ss, 1.62 V, -40 C, and S21 collapses.
     - high
     - RB2 takes M2's gate bias from the follower's source, so the DC loop sets the drain at
       VGS2 + VGS4. A small offset current into G2 lowers it by ix RB2 (see Gain-stage headroom).
     - s21, function and s21_mismatch rows at ss and ss_hot; vd2 and vds5 printed by the sp bench
   * - 3
     - The lossless formula for Re[Zin] ignores the real part of the drain load (gds1, the loss of
       L2 and R1, M2's Miller conductance), overstates Re[Zin] by up to 90% and makes M1 too wide.
     - medium
     - The sizing script computes the gate admittance from the complex drain admittance and
       prints Qf and Ceff with Ceff from the drain susceptance.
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
     - In power-down G2 is pulled low and VBP high, so nothing sets M2's drain, which can stay high
       and leave the follower conducting into G2's pull-down. A power-down bench that starts with
       PD high solves that node from leakage alone and passes.
     - medium
     - A small switch in bowvane_rf pulls M2's drain to VSS while PD is high. The pd bench raises
       PD after normal operation. A pd run at ff with the switch's gate tied off still gave 0.27 uA,
       because this bias block lifts VBP before G2 falls, so the switch holds the node whatever the
       order of the edges.
     - ipd row at every corner
   * - 10
     - A capacitance-only extraction hides M1's gate poly and source wiring resistance, about
       9 ohm for single-ended 5 um fingers, which costs S21 and adds noise.
     - medium
     - The schematic carries estimated gate (3 ohm, fingers contacted at both ends) and source
       (0.5 ohm) resistances. The extracted netlist must carry the same or extracted values.
     - sp and noise rows on the schematic; the drawn core is open in signoff/pending
   * - 11
     - S21 mismatch was run only at tt and ss, while ss_hot has the least gain, so a sample with a
       reference offset can miss 10 dB there while every locked row passes.
     - medium
     - A project row runs S21 over 20 fixed-seed mismatch samples at ss_hot with the 10 dB limit.
     - row s21_mismatch_ss_hot
