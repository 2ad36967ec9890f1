// analog IP, drawn as two cores and placed from their abstracts; no body
(* blackbox *)
module mudtone_tx (
    inout  wire VDDA,
    inout  wire VDDD,
    inout  wire VSS,
    input  wire LO0,
    input  wire LO90,
    input  wire LO180,
    input  wire LO270,
    input  wire BBI,
    input  wire BBQ,
    input  wire DATA,
    input  wire RANGE,
    input  wire ENABLE,
    // reference current, sunk by the IP from a PTAT source
    inout  wire IBIAS,
    output wire OUTP,
    output wire OUTN,
    output wire READY
);
endmodule
