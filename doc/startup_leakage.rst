Start-up sense and leakage
==========================

The reference's start-up sense is a fixed pull-up of four long PMOS devices (80 um in all) against a
narrow copy of the reference's NMOS. It draws 0.08 to 0.21 uA once running and injects whenever the
reference current is near zero, whatever PD or the supply did. A weak hold on the NMOS gate line
while the sense is high keeps leakage from half-starting the pair, so a broken injector shows as a
dead reference instead of a slow one. After a slow supply ramp with PD low the reference current
comes to 1.000 of its value after a PD wake at every corner (startup bench in the sign-off run on
signoff/bowvane.toml of commit a10d7d9, schematic reference with the extracted core).

With the planted fault startup_dead, in which the pull-up's gate is tied to VDD so that only the
power-down preset sets the sense, the first reference stayed off after the ramp at tt, ss and
ss_hot, and at ff, 85 C, leakage started it during the ramp. Since the pair became fingers of M1,
whose threshold is about 60 mV below that of the 1 um units, leakage through the K units also starts
it at tt and ss_hot, and the fault leaves it dead at ss and sf_cold only (startup bench, schematic
reference with the extracted core). The startup row catches it there.

Two earlier start-up circuits failed in plain ngspice runs of a 20 us supply ramp with PD low. A
pull-up gated by the reference's own NMOS gate line read a leakage state, with that line near 0.45 V
and about 10 nA in the reference, as running, and never injected. A pull-up made of stacked diodes,
drawing 1 to 9 nA, started the reference only 8 us after the ramp at ss.

With the reference drawn and simulated from the whole macro's extraction, the planted fault no longer
leaves it dead. The sense node then hangs between the off pull-up chain and the off sense device,
and the extraction gives it and the chain's middle nodes wiring capacitance to the supply. During
the ramp the sense follows the supply up through that coupling and the pull-up's leakage, reaches
the injector's threshold, and the reference starts. At ss with a 10 ms ramp it started 7 ms into
the ramp. With the 20 us ramp of the startup bench it starts at every corner, and with the 26 fF of
wiring from the NMOS gate line to VDD taken out of the extraction it stayed dead at ss and sf_cold
(startup bench on scratch copies with the fault applied to layout and schematic alike). The startup
row therefore can't see this slip on the drawn reference. The fault stays in the configuration as a
listed miss in signoff/pending, and the row holds on the clean design at every corner.
