// written by abbot-settle views from the design file; remake it with that command rather than editing it
// OUT's value stands for the column line that the mux last joined to the sample capacitor: each analog
// net is one bit that names a level rather than carries one, and x on OUT means two or more channels
// conduct at once, which mixes their columns
module readout_slice (
    inout wire VDD,  // 1.8 V for pixels, mux and inverters
    inout wire VSS,  // ground and substrate, the only substrate tie
    input wire VRST,  // reset drain, sets the maximum pixel level
    input wire RST,  // reset gate, shared by the pixels
    input wire SEL,  // row select gate, shared by the pixels
    input wire IBIAS,  // reference current into the diode-connected device
    inout wire [7:0] COL,  // column line, loaded by the bench's column capacitance
    input wire [7:0] EN,  // mux channel enable, active high, one at a time
    output reg OUT  // sample capacitor top plate
);

    // pixels, bias and supplies are not modelled, and the columns are never driven

    always @* begin
        case (EN)
            8'b00000000: ;  // sample capacitor holds
            8'b00000001: OUT = COL[0];
            8'b00000010: OUT = COL[1];
            8'b00000100: OUT = COL[2];
            8'b00001000: OUT = COL[3];
            8'b00010000: OUT = COL[4];
            8'b00100000: OUT = COL[5];
            8'b01000000: OUT = COL[6];
            8'b10000000: OUT = COL[7];
            default: OUT = 1'bx;
        endcase
    end

endmodule
