* a top in the form of circuits/bowvane.spice, the macro with its two coils, typed for the model's tests

.subckt bowvane VDD VSS PD GS RFIN RFOUT

xmacro VDD VSS PD GS RFINC TANK RFOUT bowvane_macro

lg RFIN lgm 7.2n
rlg lgm RFINC 11.1

l2 TANK l2m 4n
rl2 l2m VDD 6.13

.ends bowvane
