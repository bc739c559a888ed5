Gain step
=========

GS selects low gain when high. The amplifier is then bypassed by a series path inside the RF
core, from RFINC (the node between Lg and C1) through Cb, a first series switch, a shunt switch
to VSS, a second series switch, to RFOUT. Cb comes first, so that no switch diffusion sees the
swing at RFINC, and it resonates with Lg once the off amplifier's shunt capacitance at RFINC
(C1 in series with M1's gate) and at RFOUT (Co in series with VS4) is counted. In high gain the
series switches are open and the shunt switch grounds the middle node, so that the off path
couples RFOUT back to RFINC less than the amplifier's own reverse isolation.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Drive
   * - Cb (xcb)
     - MIM, 15 by 15 um, about 0.5 pF
     - none
   * - series switches (xsw1, xsw2)
     - 40 um each, eight 5 um fingers
     - each from its own minimum inverter (low1, low2) through one 6.9 kohm unit of RB
   * - shunt switch (xsh)
     - 40 um, eight 5 um fingers
     - from high through one 6.9 kohm unit of RB

The low-gain figures below come from the sign-off run on signoff/bowvane.toml of commit a10d7d9
(sp_low and noise_low benches on the extracted core plus M1's calculated resistance, the others on
the extracted core, reference and bias as schematics).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst
     - Corner
   * - S21 at 2.44 GHz
     - -5.25 dB
     - -5.76 dB
     - ss_hot
   * - S11, 2.40 to 2.48 GHz
     - -13.58 dB
     - -12.25 dB
     - sf_cold
   * - NF at 2.44 GHz
     - 2.41 dB
     - 3.18 dB
     - ss_hot
   * - least mu, 0.1 to 20 GHz
     - 1.0071
     - 1.0071
     - tt
   * - S12 in high gain (isolation)
     - -58.85 dB
     - -56.31 dB
     - sf_cold
   * - supply current
     - 0.363 mA
     -
     -
   * - gain step, worse edge
     - 0.49 us
     - 0.64 us
     - sf_cold
   * - supply current with PD high and GS high
     - 0.005 uA
     - 0.45 uA
     - ff

The core decodes its own switch drive, so PD overrides GS next to the switches: low is GS and not
PD, high is its inverse. The bias block forms off, PD or GS, which holds G2 and VBN at VSS, VBP at
VDD and the trim amplifier's output at VDD, and resets the wake one-shot. M1 is turned off from
its replica side: xmlow pulls g1r to VSS and G1 follows through R2's 20.8 kohm, which takes
under 0.3 dB of the bypass's input power where a 1 kohm switch on G1 would take about 1 dB. M2's
drain is held low by xm2low beside xm2off. The reference and the bias keep running, so low gain
draws 0.36 mA at tt. When GS falls the one-shot fires as on PD falling and closes the bypass
switches across R2 and RB2, so the return to high gain is a wake of the RF gates alone.

Each series switch has its own driver. With one gate node for both, RFOUT coupled back to RFINC
through the gate capacitance of the second switch, the driver's output resistance and the gate
capacitance of the first, and S12 at 0.1 GHz in high gain rose from -122 to -90 dB. mu at
0.1 GHz, where both ports reflect almost fully through their DC blocks, fell to 0.9986 (sp
bench, tt, core schematic). Separate drivers gave -122 dB and 1.008 back.

The low-gain match needs a bypass whose resistance is above 50 ohm, because the off amplifier
loads RFINC with about 0.25 pF. With series switches of 100 um the worst in-band S11 in low gain
was no better than -10.4 dB at tt for any Cb from 12 to 16 um (sp_low bench, Lg 6.6 nH,
extraction of the core drawn before the bypass, with the bypass as schematic). Switches of 40 um
add the resistance that the match needs and cost 0.6 to 0.9 dB of S21 in low gain. The table
gives the low gain's worst corner for Cb, with 40 um switches (sp_low bench through signoff sim,
extraction of the drawn core with each Cb plus M1's calculated resistance, five corners except
where the table says otherwise).

.. list-table::
   :header-rows: 1

   * - Cb
     - Worst S11, low gain
     - Worst S21, low gain
   * - 14 um
     - -12.9 dB (sf_cold), ss_hot not run
     - -5.9 dB (ff), ss_hot not run
   * - 14.5 um
     - -12.6 dB (sf_cold)
     - -5.8 dB (ss_hot)
   * - 15 um
     - -12.2 dB (sf_cold)
     - -5.8 dB (ss_hot)
   * - 16 um
     - -11.4 dB (sf_cold)
     - -5.7 dB (ss_hot)

The return to low gain is set by G1, which falls through R2 toward a final value of 8 to 20 mV
and must come within 2% of it. With C1 at 3.2 pF that took 0.79 us at sf_cold (gain_step bench,
schematic), so C1 is now three units, 2.4 pF, which gave 0.60 us on the schematic and shortened
the wake at ss from 0.49 to 0.38 us. Lg and C1 were then chosen again with the bypass in place
(see Input match against the drawn gate).

The open bypass loads RFINC, and through C1 it loads M1's gate. The rezin bench, which measures
the impedance at G1 with RFIN left open, gives 24.55 ohm where the sizing script's gate model gives
26.05 ohm, an error of 6.1% against 0.1% with Cb disconnected in a copy of the netlist (rezin
bench at tt, commit a10d7d9). The sizing script does not model RFINC's load, and the row's limit
of 20% holds.

Since the gain step the worst sample of the wake_mismatch row is sample 7 at ss, 0.76 us, where the
worst before was 0.53 us (sample 5), and the other nine samples settle in 0.36 to 0.43 us. In sample
7 the supply current overshoots to 5.95 mA against a final 5.41 mA and returns over about 0.5 us,
because the reference itself settles slowly: the voltage across RB falls from 66 mV at 0.1 us after
PD falls to its final 55.7 mV, and the cascode bias vc rises from 1.06 to 1.10 V over the same time
(wake bench at ss, sample 7, with the reference's nodes saved, commit a10d7d9). Whether the bias
block's new devices changed the draw of each sample was not checked. The row's limit of 1 us holds.