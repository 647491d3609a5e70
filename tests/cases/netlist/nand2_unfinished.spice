* nand2 with no .ends
.subckt nand2 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
