* nand2 with another internal name, device order and drain of X1
.subckt nand2 A B VGND VNB VPB VPWR Y
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n7 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n7 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
C7 n7 VGND 1e-17
C2 VPWR Y 5e-16
C1 A Y 0.2f
C0 VGND Y 0.1f
C8 Y VGND 0.2f
C3 VGND VNB 2f
C4 A VNB 0.1f
C5 B VNB 0.1f
C6 VPWR VPB 0.4f
.ends
