// pa15t__tie_1.v written by pasize views from build/char/tt/pa15t__tie_1.json
`timescale 1ns/1ps

`celldefine
`ifdef USE_POWER_PINS
module pa15t__tie_1 (HI, LO, VGND, VNB, VPB, VPWR);
`else
module pa15t__tie_1 (HI, LO);
`endif

    output HI;
    output LO;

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

    assign HI = powered ? 1'b1 : 1'bx;
    assign LO = powered ? 1'b0 : 1'bx;
endmodule
`endcelldefine
