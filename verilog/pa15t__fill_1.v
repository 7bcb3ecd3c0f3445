// pa15t__fill_1.v written by pasize views from build/char/tt/pa15t__fill_1.json
`timescale 1ns/1ps

`celldefine
`ifdef USE_POWER_PINS
module pa15t__fill_1 (VGND, VNB, VPB, VPWR);
`else
module pa15t__fill_1;
`endif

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
endmodule
`endcelldefine
