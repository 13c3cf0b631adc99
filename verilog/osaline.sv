(* blackbox *)
module osaline (
    inout  wire VDD,
    inout  wire VSS,
    output wire IOUT,
    output wire VREF,
    input  wire TRIM3,
    input  wire TRIM2,
    input  wire TRIM1,
    input  wire TRIM0,
    output wire IOUT2,
    input  wire EN,
    output wire ICLK
);
endmodule
