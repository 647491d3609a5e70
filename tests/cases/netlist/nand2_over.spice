* nand2 with 1.02% more on Y
.subckt nand2 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Y VGND 0.3102f
C1 Y A 0.2f
C2 Y VPWR 0.5f
C3 VGND VNB 2f
C4 A VNB 0.1f
C5 B VNB 0.1f
C6 VPWR VPB 0.4f
C7 mid VGND 0.01f
.ends
