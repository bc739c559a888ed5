Reference current against supply
================================

The reference's pair is cascoded on both sides, and the cascodes take their gate from a bias of
their own (see Reference pair at skewed corners), so the pair's drains sit at nearly equal
voltages. At tt and 27 C the voltage across RB is 71.98, 73.75 and 75.11 mV at 1.62, 1.8 and
1.98 V, and S21 is 19.77, 20.85 and 21.69 dB (sp bench through signoff sim at tt with --at
vdd=1.62,1.8,1.98, extracted core plus M1's calculated resistance, commit a10d7d9).

The first reference used the 1:4 NMOS pair at l = 0.15 um without cascodes, at the current density
of M1. The short-channel drain effect in that pair made the reference current follow the supply: the
voltage across RB was 57.2, 67.8 and 77.3 mV at 1.62, 1.8 and 1.98 V (tt, plain ngspice runs of the
bias blocks with the rf core). Every bias current followed it by about 15%.

Cascodes on both sides of the pair were then added (a narrow one over the 1x side and one four times
wider over the 4x side, in each of the pair's four copies). They held the pair's drains at nearly
equal voltages. The voltage across RB was 75.1, 77.4 and 79.2 mV over the same supplies, and gm1
times RB stayed within -3% and +4% of tt over the four first corners. Those cascodes took their gate
from the pair's own gate line, which left the pair below saturation at the skewed corners.