* bowvane top: reference, bias, rf core and the two off-core coils

.subckt bowvane VDD VSS PD GS RFIN RFOUT

xref VDD VSS PD IREF bowvane_ref
xbias VDD VSS PD GS IREF G1 G2 VS4 VBP VBN bowvane_bias
xrf VDD VSS PD GS RFINC G1 TANK G2 VS4 VBP VBN RFOUT bowvane_rf

* gate coil, q = 10 at 2.44 GHz as series loss
lg RFIN lgm 7.0n
rlg lgm RFINC 10.73

* tank coil to the supply, q = 10 at 2.44 GHz
l2 TANK l2m 4n
rl2 l2m VDD 6.13

.ends bowvane
