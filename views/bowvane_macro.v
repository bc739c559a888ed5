// black box of the analog hard macro for a chip's netlist; the coils lg and l2 sit outside it
(* blackbox *)
module bowvane_macro (
    inout  wire VDD,
    inout  wire VSS,
    input  wire PD,
    input  wire GS,
    input  wire RFIN,
    inout  wire TANK,
    output wire RFOUT
);
endmodule
