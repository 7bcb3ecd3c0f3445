* pa15t__maj3_1 schematic, written by pasize from its topology
.SUBCKT pa15t__maj3_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B X:O
XMN1 XB A N1 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMN3 XB C N2 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMN4 N2 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMN5 N2 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP1 XB A P1 VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMP2 P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMP3 XB C P2 VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMP4 P2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMP5 P2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMNX X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS pa15t__maj3_1
