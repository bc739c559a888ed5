Verilog-A model
===============

model/bowvane_core.va is a behavioural model of the macro without its two coils: the reference, the
bias and the RF core. A receiver designer places it with Lg and L2 outside, as in
circuits/bowvane.spice, and gets the gain, the input match, the noise, the compression and the
settling of the supply current after PD falls, and in low gain the bypass's loss, match and
compression. It is compiled by OpenVAF and runs in ngspice as an OSDI device (instance letter n).
The model bench writes the macro with the model in place of its three blocks, so the coils and
their loss are those of the circuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
   * - VDD, VSS
     - supply
   * - PD
     - power-down, high = off
   * - GS
     - gain step, high = low gain; PD overrides it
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
These reproduce the transistors' Fmin, Rn and Yopt at the core's input. Both belong to the
amplifier and are scaled by a (below). The model's other elements are noiseless, and the coils'
loss outside makes its own noise.

PD and GS each act through a tanh step about half the supply. The state on is 1 with PD low, and
l = on s(GS) is 1 in low gain, so PD overrides GS. Two states settle with tau_wake: the bias b towards on, and the
amplifier a towards on - l, so that a is 1 in high gain only. The supply current is
ipd + (ilow - ipd) b + (idd - id1 - ilow) a, and M1's share a id1 is drawn through TANK. The three
transconductances and the two transcapacitances are scaled by a, so the model has no gain while PD
or GS is high, and the return from low gain takes the same wake as from power-down. OpenVAF is
continuous time only, so the wake is a state equation and not a timer.

Low gain
--------

With GS high and PD low, a falls to 0 and l rises to 1: the amplifier is off and the bypass joins
RFIN to RFOUT, as in the circuit, while the bias state b stays at 1, so the supply draws ilow. Each
element of a device that turns off goes from its value in high gain to a fitted off value,
x = x_off + (x - x_off) a, so that the model in high gain is the one above.

.. list-table::
   :header-rows: 1

   * - Node
     - Off elements
     - Unchanged
   * - g1
     - ggs_off, cgs_off (M1's gate, R2), cgd_off
     - c1
   * - d1
     - gd1_off, cd1_off, about the supply at which the off drain rests
     - gr1, cr1, cc
   * - g2, d2
     - gg2_off, cg2_off (M2's gate pulled to VSS), cgd2_off, gd2_off, cd2_off (d2 held low)
     -
   * - VS4
     - cgs4_off, the off follower's gate as a plain capacitance from d2, and gs4_off, cs4_off
     - co

The bypass is the circuit's path in the circuit's order: cb from RFIN to the node ba, the first
series switch (gsw1, csw1) to the middle node bm, the second (gsw2, csw2) to RFOUT, and the
diffusions and the off shunt switch to VSS at ba (gba, cba) and at bm (gbm, cbm). In high gain the
open bypass loads the ports and is held in cin and co, so in low gain each port also takes the
change of its shunt, gbi and cbi at RFIN and gbo and cbo at RFOUT, which may be negative. Every
element of the bypass is scaled by l. A leakage of 1 nS from ba and from bm to VSS keeps both
nodes defined in high gain. In low gain the model is noiseless but for the coils, so it gives no
noise figure there.

Compression in low gain
-----------------------

Two effects compress the low-gain path, and the model carries both. The first is the bypass's
own. Each series switch's channel loses conductance as the drop across it grows, as velocity
saturation does in a 0.15 um channel, and the model writes its current as ::

    i(ba, bm) = l gsw1 v / (1 + |v| / vsat_sw),  v = V(ba, bm),

and the same with gsw2 from bm to RFOUT. Its conductance at zero drop is gsw from either side, so
the small-signal fit stands, and the fundamental of the lost current grows as the square of the
drop, as the transistors' does. The two switches are the same device and share vsat_sw.

The second is the off M1. Its gate follows RFINC through C1 at about 0.92 and turns the channel on
at the peaks. The drain current pulls d1 down and adds to the gate's admittance through cgd, and
the gate charge rises, so the match moves. The model carries M1's off-state channel as two smooth
laws that vanish in high gain. The drain current is ::

    i(d1) = (1 - a) beta_off vk^2 (F^2 - R^2) / 2,
    F = ln(1 + exp((V(g1) - vth_off) / vk)),  R = ln(1 + exp((V(g1) - vth_off - n V(d1)) / vk)),

the forward and reverse square laws joined through weak inversion, with vk = 2 n kT/q at the
corner's temperature and n = 1.3, so that the current falls as the peaks pull d1 towards VSS. The
gate charge is ::

    q(g1) = (1 - a) cch_off vkq ln(1 + exp((V(g1) - vq_off) / vkq)),

which rises more gently, from depletion into inversion. Both are written as charges and currents
of V(g1) and V(d1) about VSS, since in low gain the model's g1 rests at VSS as M1's gate does.

In the block run at tt (benches/model_bypass_compression.sp, RFINC driven by an ideal tone), the
transistors' gain from RFINC to RFOUT falls from -12.529 dB at 0.2 V to -12.726 dB at 1.4 V. In a
plain run of the same deck on the tt model, the model without the switch law (vsat_sw of 1 kV)
falls only 0.001 dB up to 0.65 V and 0.071 dB at 1.4 V, all of it M1's. With the law it stays
within 0.004 dB of the transistors up to 0.65 V and within 0.072 dB at 1.4 V, where the
transistors' M1 rectifies (see Results).

Fit
---

bowvane/model.py fits the parameters at each corner from block runs at that corner, on signoff's
flat extraction of the whole drawn macro with M1's calculated gate and source resistance. A block
run drives or reads an inner node of the macro (G1, G2, VS4) through a zero-volt source from a node
of the deck's own, since the blocks are no longer separate subcircuits. It never takes the whole
circuit's S21, in either gain.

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
   * - low gain: the same blocks with GS high, driven at RFINC, at TANK and at RFOUT
     - benches/model_bypass.sp
     - the off elements, cb, gba, cba, gsw1, csw1, gbm, cbm, gsw2, csw2, gbi, cbi, gbo, cbo
       (ilow from the operating point)
   * - compression sweep in low gain: a 2.44 GHz tone at RFINC at nine levels, 0.2 to 1.4 V
     - benches/model_bypass_compression.sp
     - beta_off, vth_off, cch_off, vq_off, vkq_off, vsat_sw

Each node's current law, over the three driven runs and 15 frequencies from 2.30 to 2.58 GHz, is
linear in the elements at that node, so each is a least-squares solution taken node by node, from
the nodes whose currents are measured (RFINC, TANK, RFOUT) inward. At M2's drain only ratios of
admittances can be seen, so M2's own gm from the operating point sets their scale. ilim is set so
that the model's 1 dB compression of G2 to RFOUT, by the describing function of the tanh, falls at
the drive where the transistors' gain has fallen 1 dB. The 2% settling of the transistors' supply
current and M1's gate sets tau_wake.

The low-gain fit reads the probes of the bypass's own nodes, bpa and bpm, beside those of the
amplifier. It takes C1, the pad-side plate, R1, the tank's plate, Cc and Co from the high-gain fit
and solves RFINC, g1, d1, g2, VS4, d2, ba, bm and RFOUT in that order. In high gain each run counts
alike. In low gain each run counts by its currents at the node, because a node that a run hardly
moves (g1 in the run driven at RFOUT sits near 20 uV) is set there by couplings too small to matter
at the ports, and counting that run alike would let them pull the fit.

The laws of both compressions are fitted on the low-gain compression sweep. At each level the part
of a node's fundamental current that the linear elements leave is set against the fundamental of
the model's own law, evaluated on the transistors' waveforms. For the off M1 these are g1 and d1.
Each of its laws is linear in its strength (beta_off or cch_off), which is a least-squares
solution, while its threshold (and the charge's knee) is searched. For the switches they are ba, bm
and RFOUT, where the first switch's law leaves ba and enters bm and the second's leaves bm and
enters RFOUT, and vsat_sw is searched from 0.1 to 100 V in steps of 2.3%. A search that ends at
either end of its span stops the bench. Each level counts by its error over the gate's swing for
M1, and over the first switch's drop for the switches, both errors of admittance.

The bench then simulates the model in the macro through the sp decks of the model in each gain,
benches/model_compression_low.sp, the noise bench and the two-tone bench of ``make linearity``
(2.435 and 2.445 GHz, -60 to -48 dBm a tone), whose IIP3 it reads with the same code as the
transistors'. It compares the model's S21 with that of the whole circuit on transistors, from
benches/sp.sp in high gain and from benches/sp_low.sp in low gain, on the same netlist, and runs
benches/model_compression_low.sp on both. That deck drives a 2.44 GHz tone through 50 ohm at -40,
-10, 0 and +5 dBm, with GS high, and reads the gain over 20 periods from 4 ns, as the compression_low
bench does.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - s21_error_db
     - model's S21 against the transistors' in high gain, worst over 2.40 to 2.48 GHz (model_s21)
   * - s21_low_error_db
     - model's S21 against the transistors' in low gain, at 2.44 GHz (model_s21_low)
   * - s21_low_band_error_db
     - the same, worst over 2.40 to 2.48 GHz
   * - compression_low_error_db
     - model's gain drop from -40 to -10 dBm in low gain against the transistors'
   * - model_drop_low_db, transistor_drop_low_db
     - the two drops
   * - iip3_dbm, im3_slope
     - the model's IIP3 and the slope of its IM3 products (model_iip3)
   * - model_s21_db, transistor_s21_db, model_s21_low_db, transistor_s21_low_db
     - S21 at 2.44 GHz in each gain
   * - model_s11_max_db, model_nf_db, blocks_nfmin_db
     - the model's worst in-band S11 and its NF in high gain, and the blocks' NFmin
   * - compression_g2_mv, wake_blocks_us
     - the follower's 1 dB point at G2 and the blocks' wake, both on transistors
   * - worst_residual, worst_residual_low
     - worst relative residual of the node fits in each gain
   * - channel_residual, switch_residual
     - worst relative miss of the off M1's laws, and the relative miss of the switch law
   * - vth_off_v, vsat_sw_v
     - the fitted off threshold and switch saturation voltage

It writes the parameters to model_parameters.csv and the tone gains of both to
model_compression_low.csv in its run folder. `make model` builds the OSDI file under build/model
and runs the bench at one corner.

Results
-------

The figures below come from the model bench in the CI run of commit 91d91cd on a clean clone, on
signoff's flat extraction of the whole drawn macro plus M1's calculated gate and source resistance.
CPU is the bench's own time with ngspice's, with eight runs sharing the machine's cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - s21_error_db
     - s21_low_error_db
     - s21_low_band_error_db
     - model S21, low gain
     - transistors' S21, low gain
     - compression_low_error_db
     - worst residual, low gain
     - off M1's miss
     - switches' miss
     - CPU
   * - tt
     - 0.107 dB
     - 0.006 dB
     - 0.009 dB
     - -5.475 dB
     - -5.469 dB
     - 0.003 dB
     - 0.9%
     - 12%
     - 6.4%
     - 234 s
   * - ss
     - 0.102 dB
     - 0.002 dB
     - 0.005 dB
     - -5.411 dB
     - -5.409 dB
     - 0.001 dB
     - 1.1%
     - 13%
     - 15.7%
     - 240 s
   * - ss_hot
     - 0.099 dB
     - 0.011 dB
     - 0.013 dB
     - -5.973 dB
     - -5.963 dB
     - 0.001 dB
     - 1.8%
     - 16%
     - 14.6%
     - 238 s
   * - ff
     - 0.120 dB
     - 0.010 dB
     - 0.012 dB
     - -5.848 dB
     - -5.838 dB
     - 0.006 dB
     - 3.2%
     - 13%
     - 6.9%
     - 233 s
   * - sf_cold
     - 0.089 dB
     - 0.002 dB
     - 0.005 dB
     - -4.886 dB
     - -4.884 dB
     - 0.000 dB
     - 1.3%
     - 13%
     - 11.8%
     - 236 s

The parameters in low gain at tt and ss_hot from the same runs (model_parameters.csv). Fitted
elements may come out negative where they stand for a difference or for couplings that their
node's law leaves out.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Element
     - tt
     - ss_hot
   * - cb
     - Cb
     - 480 fF
     - 539 fF
   * - gba, cba
     - ba to VSS
     - 42.0 uS, 29.4 fF
     - 37.5 uS, 32.7 fF
   * - gsw1, csw1
     - first series switch
     - 52.7 mS, 4.58 fF
     - 37.6 mS, 5.81 fF
   * - gbm, cbm
     - bm to VSS, with the off shunt switch
     - 116 uS, 184 fF
     - 114 uS, 206 fF
   * - gsw2, csw2
     - second series switch
     - 52.7 mS, 3.53 fF
     - 37.6 mS, 4.96 fF
   * - vsat_sw
     - the series switches' saturation voltage
     - 2.14 V
     - 2.09 V
   * - gbi, cbi
     - change of RFIN's shunt
     - -7.11 uS, -30.1 fF
     - -5.85 uS, -33.4 fF
   * - gbo, cbo
     - change of RFOUT's shunt
     - 41.6 uS, 92.2 fF
     - 39.0 uS, 96.1 fF
   * - ggs_off, cgs_off
     - M1's gate with R2, off
     - 149 uS, 254 fF
     - 147 uS, 253 fF
   * - cgd_off
     - M1's gate to drain, off
     - 81.5 fF
     - 78.7 fF
   * - gd1_off, cd1_off
     - M1's drain, off
     - -51.6 uS, 121 fF
     - -145 uS, 129 fF
   * - gg2_off, cg2_off, cgd2_off
     - M2's gate pulled to VSS, and to its drain
     - 467 uS, 139 fF, 67.3 fF
     - 291 uS, 130 fF, 76.1 fF
   * - gd2_off, cd2_off
     - d2 held low, with the follower's gate
     - 1.74 mS, 459 fF
     - 1.19 mS, 533 fF
   * - cgs4_off
     - the off follower's gate to VS4
     - 97.9 fF
     - 105 fF
   * - gs4_off, cs4_off
     - VS4 with the follower and its sink off
     - 131 uS, 305 fF
     - 159 uS, 339 fF
   * - beta_off, vth_off, vk_off, n_off
     - M1's off-state drain current
     - 215 mA/V^2, 575 mV, 67.2 mV, 1.3
     - 170 mA/V^2, 585 mV, 80.2 mV, 1.3
   * - cch_off, vq_off, vkq_off
     - M1's off-state gate charge
     - 188 fF, 560 mV, 110 mV
     - 193 fF, 585 mV, 132 mV
   * - ilow
     - supply current in low gain
     - 364 uA
     - 338 uA

The gain in low gain through 50 ohm into 50 ohm, model against transistors, from the same runs
(model_compression_low.csv):

.. list-table::
   :header-rows: 1

   * - Tone
     - Transistors, tt
     - Model, tt
     - Transistors, ss_hot
     - Model, ss_hot
   * - -40 dBm
     - -5.478 dB
     - -5.483 dB
     - -5.973 dB
     - -5.983 dB
   * - -10 dBm
     - -5.495 dB
     - -5.497 dB
     - -5.999 dB
     - -6.007 dB
   * - 0 dBm
     - -5.649 dB
     - -5.610 dB
     - -6.157 dB
     - -6.122 dB
   * - +5 dBm
     - -6.807 dB
     - -6.383 dB
     - -7.255 dB
     - -6.774 dB

Up to -10 dBm, the level at which the low-gain rows stop, model and transistors agree within
0.01 dB, and the model's drop from -40 dBm is 0.014 dB against the transistors' 0.018 dB at tt.
Most of it is the switches': with vsat_sw set to 1 kV in a plain run of the same deck on the tt
model of the core drawn alone, the drop was 0.003 dB. Above 0 dBm the model compresses less, 0.90 dB at +5 dBm where the
transistors lose 1.33 dB at tt. At +5 dBm the transistors' G1 rectifies: in a plain run of the
compression_low deck at tt with the +5 dBm tone added, G1 averages 0.35 V over the window against
0.01 V at -10 dBm, and the lifted gate turns M1 on harder at the positive peaks. The model's g1
stays at VSS, since the model carries no such rectification.
