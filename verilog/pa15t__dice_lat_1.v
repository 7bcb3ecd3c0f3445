// pa15t__dice_lat_1.v written by pasize views from build/char/tt/pa15t__dice_lat_1.json
`timescale 1ns/1ps

`celldefine
`ifdef USE_POWER_PINS
module pa15t__dice_lat_1 (D, GATE, Q, VGND, VNB, VPB, VPWR);
`else
module pa15t__dice_lat_1 (D, GATE, Q);
`endif

    input  D;
    input  GATE;
    output Q;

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

    reg IQ;
    wire IQ_N = ~IQ;

    always @(GATE or D)
        if (GATE)
            IQ = D;

    assign Q = powered ? IQ : 1'bx;

    // cell_rise and cell_fall of the tt tables at input_net_transition 0.1224745000 ns and total_output_net_capacitance 0.0090829510 pF
    specify
        (D => Q) = (0.1869990000, 0.3120745000);
        (posedge GATE => (Q +: D)) = (0.1693524000, 0.1927705000);

        // setup and hold at the middle entry of their tables, and the pulse width at the slowest slew
        $setuphold(negedge GATE, posedge D, 0.1661859000, -0.1622140000);
        $setuphold(negedge GATE, negedge D, 0.2624575000, -0.2600330000);
        $width(posedge GATE, 1.5104880000);
    endspecify
endmodule
`endcelldefine
