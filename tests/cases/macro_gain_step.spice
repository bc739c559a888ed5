* a macro in the form of circuits/bowvane.spice with the gain step, typed for the model's tests

.subckt bowvane VDD VSS PD GS RFIN RFOUT

xref VDD VSS PD IREF bowvane_ref
xbias VDD VSS PD GS IREF G1 G2 VS4 VBP VBN bowvane_bias
xrf VDD VSS PD GS RFINC G1 TANK G2 VS4 VBP VBN RFOUT bowvane_rf

lg RFIN lgm 7.2n
rlg lgm RFINC 11.1

l2 TANK l2m 4n
rl2 l2m VDD 6.13

.ends bowvane
