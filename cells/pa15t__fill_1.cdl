* pa15t__fill_1 schematic, written by pasize from its topology
.SUBCKT pa15t__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS pa15t__fill_1
