// pa15t__inv_2.v written by pasize views from build/char/tt/pa15t__inv_2.json
`timescale 1ns/1ps

`celldefine
`ifdef USE_POWER_PINS
module pa15t__inv_2 (A, VGND, VNB, VPB, VPWR, Y);
`else
module pa15t__inv_2 (A, Y);
`endif

    input  A;
    output Y;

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

    assign Y = powered ? ~A : 1'bx;

    // cell_rise and cell_fall of the tt tables at input_net_transition 0.1224745000 ns and total_output_net_capacitance 0.0128452300 pF
    specify
        (A => Y) = (0.0951513700, 0.0661829300);
    endspecify
endmodule
`endcelldefine
