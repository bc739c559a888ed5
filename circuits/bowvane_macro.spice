* bowvane macro: the drawn top cell with the reference, the bias and the rf core, without the coils

.subckt bowvane_macro VDD VSS PD GS RFIN TANK RFOUT

xref VDD VSS PD IREF bowvane_ref
xbias VDD VSS PD GS IREF G1 G2 VS4 VBP VBN bowvane_bias
xrf VDD VSS PD GS RFIN G1 TANK G2 VS4 VBP VBN RFOUT bowvane_rf

.ends bowvane_macro
