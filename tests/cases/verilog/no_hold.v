// a wrong model of the slice's mux select: OUT is the or of the enabled columns, so it holds nothing with
// no enable and gives no x with two
module readout_slice (
    inout wire VDD,
    inout wire VSS,
    input wire VRST,
    input wire RST,
    input wire SEL,
    input wire IBIAS,
    inout wire [7:0] COL,
    input wire [7:0] EN,
    output wire OUT
);

    assign OUT = |(EN & COL);

endmodule
