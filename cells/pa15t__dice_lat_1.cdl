* pa15t__dice_lat_1 schematic, written by pasize from its topology
.SUBCKT pa15t__dice_lat_1 D GATE Q VGND VNB VPB VPWR
*.PININFO D:I GATE:I Q:O VGND:B VNB:B VPB:B VPWR:B
XMN0 X0 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 X0 X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN1 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X1 X0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN2 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN3 X3 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMND DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPD DB D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNW0 W0 DB VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMPW0 W0 DB VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMW0 X0 GATE W0 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNW1 W1 D VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMPW1 W1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMW1 X1 GATE W1 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNW2 W2 DB VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMPW2 W2 DB VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMW2 X2 GATE W2 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNW3 W3 D VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMPW3 W3 D VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMW3 X3 GATE W3 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNQ Q X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQ Q X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS pa15t__dice_lat_1
