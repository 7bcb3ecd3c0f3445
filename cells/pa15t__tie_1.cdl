* pa15t__tie_1 schematic, written by pasize from its topology
.SUBCKT pa15t__tie_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:B VNB:B VPB:B VPWR:B
XMNH HIG HIG VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPH HI HIG VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNL LO LOG VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPL LOG LOG VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS pa15t__tie_1
