* pa15t__tap_1 schematic, written by pasize from its topology
.SUBCKT pa15t__tap_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
XT0 VPB VPWR ntap1
XT1 VNB VGND ptap1
.ENDS pa15t__tap_1
