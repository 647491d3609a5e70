* Path from b[0] v to sum[1] ^
.include "model_sky130.sp"
.include "path_1.subckt"
.tran 1e-13 1.05e-09

.print tran v(b[0]) v(_29_/A) v(_29_/Y) v(_30_/B) v(_30_/Y) v(_31_/A1) v(_31_/Y) v(_32_/A) v(_32_/Y) v(_47_/B) v(_47_/X) v(sum[1])

**************
* Input source
**************

v1 b[0] 0 pwl(
+0.000e+00 1.800e+00
+8.855e-11 0.000e+00
+1.051e-09 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 b[0] _29_/A stage1
xstage2 _29_/A _29_/Y _30_/B stage2
xstage3 _30_/B _30_/Y _31_/A1 stage3
xstage4 _31_/A1 _31_/Y _32_/A stage4
xstage5 _32_/A _32_/Y _47_/B stage5
xstage6 _47_/B _47_/X sum[1] stage6

***************
* Stage subckts
***************

.subckt stage1 b[0] _29_/A
* Net b[0]
* Net has no parasitics.
R1 b[0] _26_/B 1.000e-04
R2 b[0] _29_/A 1.000e-04
.ends

.subckt stage2 _29_/A _29_/Y _30_/B
* Gate _29_ A -> Y
x_29_ _29_/A _29_/VGND _29_/VNB _29_/VPB _29_/VPWR _29_/Y sky130_fd_sc_hd__inv_1
v1 _29_/VGND 0 0.000
v2 _29_/VNB 0 0.000
v3 _29_/VPB 0 1.800
v4 _29_/VPWR 0 1.800

* Load pins
* Net _06_
* Net has no parasitics.
R1 _29_/Y _30_/B 1.000e-04
.ends

.subckt stage3 _30_/B _30_/Y _31_/A1
* Gate _30_ B -> Y
x_30_ _30_/A _30_/B _30_/VGND _30_/VNB _30_/VPB _30_/VPWR _30_/Y sky130_fd_sc_hd__nand2_1
v1 _30_/A 0 1.800
v2 _30_/VGND 0 0.000
v3 _30_/VNB 0 0.000
v4 _30_/VPB 0 1.800
v5 _30_/VPWR 0 1.800

* Load pins
x_49_ _49_/A _49_/B _49_/VGND _49_/VNB _49_/VPB _49_/VPWR _49_/Y sky130_fd_sc_hd__nand2_1
v6 _49_/B 0 0.000
v7 _49_/VGND 0 0.000
v8 _49_/VNB 0 0.000
v9 _49_/VPB 0 1.800
v10 _49_/VPWR 0 1.800

* Net _07_
* Net has no parasitics.
R1 _30_/Y _31_/A1 1.000e-04
R2 _30_/Y _49_/A 1.000e-04
.ends

.subckt stage4 _31_/A1 _31_/Y _32_/A
* Gate _31_ A1 -> Y
x_31_ _31_/A1 _31_/A2 _31_/B1 _31_/VGND _31_/VNB _31_/VPB _31_/VPWR _31_/Y sky130_fd_sc_hd__a21oi_1
v1 _31_/A2 0 1.800
v2 _31_/B1 0 0.000
v3 _31_/VGND 0 0.000
v4 _31_/VNB 0 0.000
v5 _31_/VPB 0 1.800
v6 _31_/VPWR 0 1.800

* Load pins
* Net _08_
* Net has no parasitics.
R1 _31_/Y _32_/A 1.000e-04
.ends

.subckt stage5 _32_/A _32_/Y _47_/B
* Gate _32_ A -> Y
x_32_ _32_/A _32_/VGND _32_/VNB _32_/VPB _32_/VPWR _32_/Y sky130_fd_sc_hd__inv_1
v1 _32_/VGND 0 0.000
v2 _32_/VNB 0 0.000
v3 _32_/VPB 0 1.800
v4 _32_/VPWR 0 1.800

* Load pins
x_34_ _34_/A _34_/B _34_/VGND _34_/VNB _34_/VPB _34_/VPWR _34_/Y sky130_fd_sc_hd__nand2_1
v5 _34_/B 0 0.000
v6 _34_/VGND 0 0.000
v7 _34_/VNB 0 0.000
v8 _34_/VPB 0 1.800
v9 _34_/VPWR 0 1.800

* Net _09_
* Net has no parasitics.
R1 _32_/Y _34_/A 1.000e-04
R2 _32_/Y _47_/B 1.000e-04
.ends

.subckt stage6 _47_/B _47_/X sum[1]
* Gate _47_ B -> X
x_47_ _47_/A _47_/B _47_/VGND _47_/VNB _47_/VPB _47_/VPWR _47_/X sky130_fd_sc_hd__xor2_1
v1 _47_/A 0 0.000
v2 _47_/VGND 0 0.000
v3 _47_/VNB 0 0.000
v4 _47_/VPB 0 1.800
v5 _47_/VPWR 0 1.800

* Load pins
* Net sum[1]
* Net has no parasitics.
R1 _47_/X sum[1] 1.000e-04
.ends

.end
