Verilog-A model
===============

model/bowvane_core.va is a behavioural model of the macro without its two coils: the reference, the
bias and the RF core. A receiver designer places it with Lg and L2 outside, as in
circuits/bowvane.spice, and gets the gain, the input match, the noise, the compression and the
settling of the supply current after PD falls. It is compiled by OpenVAF and runs in ngspice as an
OSDI device (instance letter n). The model bench writes the macro with the model in place of its three
blocks, so the coils and their loss are those of the circuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
   * - VDD, VSS
     - supply
   * - PD
     - power-down, high = off
   * - RFIN
     - the core's input, after Lg and its loss (node RFINC of the macro)
   * - TANK
     - the tank coil's node; L2 and its loss return to VDD outside the model
   * - RFOUT
     - the 50 ohm output, after Co

Equations
---------

The small-signal part is the circuit's own network, with each element a conductance and a
capacitance. The input stage is C1 into the gate of M1, Cgs and its loss (cgs, ggs) to VSS, Cgd
(cgd) to the drain, and the drain current gm1 V(g1) with a transcapacitance cm1. The drain sees its
own conductance and capacitance (gd1, cd1), R1 with its parallel capacitance (gr1, cr1) to TANK, and
Cc (cc) to the gain stage. L2 resonates with the drain's net capacitance below the band, so that the
drain load at 2.44 GHz is the specification's Ceff = Cout(1 - f0^2/f^2). Through cgd this gives
the input conductance gm Cgd/Ceff, and Zin = Rf/(Qf^2 + 1) + 1/(jw(Cgs + Cgd)(1/Qf^2 + 1)) with
Rf = Ceff/(gm Cgd) and Qf = w Rf (Cgs + Cgd) follows from the same elements. Lg and its series loss
stay outside and tune out the reactance.

The gain stage is gm2 V(g2) with a transcapacitance cm2 into gd2 and cd2, which hold M3's output
conductance and the follower's gate. Its gate sees cg2, gg2 (R2 and the bias) and Cgd2 (cgd2). The
follower gives a current ilim tanh(gm4 u/ilim) from VDD into VS4, where u = V(d2) - V(VS4), so its
current swings at most ilim either way. That is the smooth limiter which sets the model's
compression. VS4 has its sink's conductance and capacitance (gs4, cs4) and reaches RFOUT through Co.
The gain is the product of the stages, as the network solves it.

The noise is referred to RFIN at 290 K as a series voltage en and a shunt current, its uncorrelated
part iu and its correlated part (gcor + j w ccor) en, with en^2 = 4 k T0 rn and iu^2 = 4 k T0 gu.
These reproduce the transistors' Fmin, Rn and Yopt at the core's input. The model's other elements
are noiseless, and the coils' loss outside makes its own noise.

The supply current is ipd + (idd - ipd) a, where a settles as tau_wake da/dt = s - a after PD
falls, and s is a tanh step of PD about half the supply. M1's share id1 is drawn through TANK. The
three transconductances are scaled by a, so the model has no gain while PD is high. OpenVAF is
continuous time only, so the wake is a state equation and not a timer.

Fit
---

bowvane/model.py fits the parameters at each corner from block runs at that corner, on signoff's
extraction of the drawn core with M1's calculated gate and source resistance, and the reference and
bias as schematics. It never takes the whole circuit's S21.

.. list-table::
   :header-rows: 1

   * - Block run
     - Deck
     - Parameters
   * - input stage with its real load: the blocks without Lg, driven at RFINC, then at TANK,
       with L2 and the 50 ohm output load
     - benches/model_blocks.sp
     - c1, cin, gin, cgs, ggs, cgd, gm1, cm1, gd1, cd1, gr1, cr1, gt, ct, cc, co
   * - gain stage with the follower: the same blocks driven at G2
     - benches/model_blocks.sp
     - cg2, gg2, cgd2, cm2, gd2, cd2, gm4, cm4, gs4, cs4
   * - M2's operating point
     - typed out from benches/model_blocks.sp with the extraction's M2 devices
     - gm2
   * - compression sweep of the follower: a 2.44 GHz current into G2 at nine levels
     - benches/model_compression.sp
     - ilim
   * - noise: a source-impedance sweep at RFINC, 16 impedances
     - benches/model_noise.sp
     - rn, gu, gcor, ccor
   * - wake transient after PD falls
     - benches/model_wake.sp
     - ipd, tau_wake (idd, id1 and vd1 from the operating point)

Each node's current law, over the three driven runs and 15 frequencies from 2.30 to 2.58 GHz, is
linear in the elements at that node, so each is a least-squares solution taken node by node, from
the nodes whose currents are measured (RFINC, TANK, RFOUT) inward. At M2's drain only ratios of
admittances can be seen, so M2's own gm from the operating point sets their scale. ilim is set so
that the model's 1 dB compression of G2 to RFOUT, by the describing function of the tanh, falls at
the drive where the transistors' gain has fallen 1 dB. The 2% settling of the transistors' supply
current and M1's gate sets tau_wake.

The bench then simulates the model in the macro through the sp deck of the model, the noise bench
and the two-tone bench of ``make linearity`` (2.435 and 2.445 GHz, -60 to -48 dBm a tone), whose
IIP3 it reads with the same code as the transistors', and compares the model's S21 with that of the
whole circuit on transistors from benches/sp.sp. It prints s21_error_db, the worst
difference over 2.40 to 2.48 GHz, and iip3_dbm, with the model's S21, S11 and NF, the blocks'
NFmin, the IM3 slope and the worst relative residual of the node fits. It writes the parameters to
model_parameters.csv in its run folder. `make model` builds the OSDI file under build/model and runs
the bench at one corner.
