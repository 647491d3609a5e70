* nand2 with capacitors and no devices
.subckt nand2 A B VGND VNB VPB VPWR Y
C0 Y VGND 0.3f
.ends
