* pa15t__inv_2 schematic, written by pasize from its topology
.SUBCKT pa15t__inv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ENDS pa15t__inv_2
