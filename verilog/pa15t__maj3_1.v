// pa15t__maj3_1.v written by pasize views from build/char/tt/pa15t__maj3_1.json
`timescale 1ns/1ps

`celldefine
`ifdef USE_POWER_PINS
module pa15t__maj3_1 (A, B, C, VGND, VNB, VPB, VPWR, X);
`else
module pa15t__maj3_1 (A, B, C, X);
`endif

    input  A;
    input  B;
    input  C;
    output X;

`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

`ifdef USE_POWER_PINS
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire powered = 1'b1;
`endif

    assign X = powered ? (((A & B) | (B & C)) | (C & A)) : 1'bx;

    // cell_rise and cell_fall of the tt tables at input_net_transition 0.1224745000 ns and total_output_net_capacitance 0.0090829510 pF
    specify
        (A => X) = (0.1639045000, 0.2056612000);
        (B => X) = (0.1623384000, 0.2139979000);
        (C => X) = (0.1579462000, 0.1925740000);
    endspecify
endmodule
`endcelldefine
