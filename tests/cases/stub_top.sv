// digital top level that places the modulator by its stub
module stub_top (
    inout  wire vdda,
    inout  wire vddd,
    inout  wire vss,
    input  wire [3:0] lo,
    input  wire bbi,
    input  wire bbq,
    input  wire data,
    input  wire range_wide,
    input  wire enable,
    inout  wire ibias,
    output wire outp,
    output wire outn,
    output wire ready
);
    mudtone_tx modulator (
        .VDDA(vdda), .VDDD(vddd), .VSS(vss),
        .LO0(lo[0]), .LO90(lo[1]), .LO180(lo[2]), .LO270(lo[3]),
        .BBI(bbi), .BBQ(bbq), .DATA(data), .RANGE(range_wide), .ENABLE(enable),
        .IBIAS(ibias), .OUTP(outp), .OUTN(outn), .READY(ready)
    );
endmodule
