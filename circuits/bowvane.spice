* bowvane top: the drawn macro and the two off-core coils

.subckt bowvane VDD VSS PD GS RFIN RFOUT

xmacro VDD VSS PD GS RFINC TANK RFOUT bowvane_macro

* gate coil, q = 10 at 2.44 GHz as series loss
lg RFIN lgm 7.0n
rlg lgm RFINC 10.73

* tank coil to the supply, q = 10 at 2.44 GHz
l2 TANK l2m 4n
rl2 l2m VDD 6.13

.ends bowvane
