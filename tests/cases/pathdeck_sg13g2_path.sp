* Path from b[0] v to sum[3] ^
.include "model_sg13g2_tt.sp"
.include "path_1.subckt"
.tran 1e-13 8.32e-10

.print tran v(b[0]) v(_29_/A) v(_29_/Y) v(_30_/B) v(_30_/Y) v(_31_/A1) v(_31_/Y) v(_32_/A) v(_32_/Y) v(_34_/A) v(_34_/Y) v(_35_/A) v(_35_/Y) v(_37_/A1) v(_37_/Y) v(_40_/B) v(_40_/X) v(sum[3])

**************
* Input source
**************

v1 b[0] 0 pwl(
+0.000e+00 1.200e+00
+1.610e-10 0.000e+00
+8.318e-10 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 b[0] _29_/A stage1
xstage2 _29_/A _29_/Y _30_/B stage2
xstage3 _30_/B _30_/Y _31_/A1 stage3
xstage4 _31_/A1 _31_/Y _32_/A stage4
xstage5 _32_/A _32_/Y _34_/A stage5
xstage6 _34_/A _34_/Y _35_/A stage6
xstage7 _35_/A _35_/Y _37_/A1 stage7
xstage8 _37_/A1 _37_/Y _40_/B stage8
xstage9 _40_/B _40_/X sum[3] stage9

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
x_29_ _29_/Y _29_/A _29_/VDD _29_/VSS sg13g2_inv_1
v1 _29_/VDD 0 1.200
v2 _29_/VSS 0 0.000

* Load pins
* Net _06_
* Net has no parasitics.
R1 _29_/Y _30_/B 1.000e-04
.ends

.subckt stage3 _30_/B _30_/Y _31_/A1
* Gate _30_ B -> Y
x_30_ _30_/Y _30_/A _30_/B _30_/VDD _30_/VSS sg13g2_nand2_1
v1 _30_/A 0 1.200
v2 _30_/VDD 0 1.200
v3 _30_/VSS 0 0.000

* Load pins
x_49_ _49_/Y _49_/A _49_/B _49_/VDD _49_/VSS sg13g2_nand2_1
v4 _49_/B 0 0.000
v5 _49_/VDD 0 1.200
v6 _49_/VSS 0 0.000

* Net _07_
* Net has no parasitics.
R1 _30_/Y _31_/A1 1.000e-04
R2 _30_/Y _49_/A 1.000e-04
.ends

.subckt stage4 _31_/A1 _31_/Y _32_/A
* Gate _31_ A1 -> Y
x_31_ _31_/Y _31_/A1 _31_/A2 _31_/B1 _31_/VDD _31_/VSS sg13g2_a21oi_1
v1 _31_/A2 0 1.200
v2 _31_/B1 0 0.000
v3 _31_/VDD 0 1.200
v4 _31_/VSS 0 0.000

* Load pins
* Net _08_
* Net has no parasitics.
R1 _31_/Y _32_/A 1.000e-04
.ends

.subckt stage5 _32_/A _32_/Y _34_/A
* Gate _32_ A -> Y
x_32_ _32_/Y _32_/A _32_/VDD _32_/VSS sg13g2_inv_1
v1 _32_/VDD 0 1.200
v2 _32_/VSS 0 0.000

* Load pins
x_47_ _47_/X _47_/A _47_/B _47_/VDD _47_/VSS sg13g2_xor2_1
v3 _47_/A 0 0.000
v4 _47_/VDD 0 1.200
v5 _47_/VSS 0 0.000

* Net _09_
* Net has no parasitics.
R1 _32_/Y _34_/A 1.000e-04
R2 _32_/Y _47_/B 1.000e-04
.ends

.subckt stage6 _34_/A _34_/Y _35_/A
* Gate _34_ A -> Y
x_34_ _34_/Y _34_/A _34_/B _34_/VDD _34_/VSS sg13g2_nand2_1
v1 _34_/B 0 1.200
v2 _34_/VDD 0 1.200
v3 _34_/VSS 0 0.000

* Load pins
* Net _11_
* Net has no parasitics.
R1 _34_/Y _35_/A 1.000e-04
.ends

.subckt stage7 _35_/A _35_/Y _37_/A1
* Gate _35_ A -> Y
x_35_ _35_/Y _35_/A _35_/B _35_/VDD _35_/VSS sg13g2_nand2_1
v1 _35_/B 0 1.200
v2 _35_/VDD 0 1.200
v3 _35_/VSS 0 0.000

* Load pins
x_42_ _42_/Y _42_/A _42_/B _42_/VDD _42_/VSS sg13g2_nand2_1
v4 _42_/B 0 0.000
v5 _42_/VDD 0 1.200
v6 _42_/VSS 0 0.000

x_46_ _46_/X _46_/A _46_/B _46_/VDD _46_/VSS sg13g2_xor2_1
v7 _46_/A 0 0.000
v8 _46_/VDD 0 1.200
v9 _46_/VSS 0 0.000

* Net _12_
* Net has no parasitics.
R1 _35_/Y _37_/A1 1.000e-04
R2 _35_/Y _42_/A 1.000e-04
R3 _35_/Y _46_/B 1.000e-04
.ends

.subckt stage8 _37_/A1 _37_/Y _40_/B
* Gate _37_ A1 -> Y
x_37_ _37_/Y _37_/A1 _37_/A2 _37_/B1 _37_/VDD _37_/VSS sg13g2_a21oi_1
v1 _37_/A2 0 1.200
v2 _37_/B1 0 0.000
v3 _37_/VDD 0 1.200
v4 _37_/VSS 0 0.000

* Load pins
* Net _14_
* Net has no parasitics.
R1 _37_/Y _40_/B 1.000e-04
.ends

.subckt stage9 _40_/B _40_/X sum[3]
* Gate _40_ B -> X
x_40_ _40_/X _40_/A _40_/B _40_/VDD _40_/VSS sg13g2_xor2_1
v1 _40_/A 0 0.000
v2 _40_/VDD 0 1.200
v3 _40_/VSS 0 0.000

* Load pins
* Net sum[3]
* Net has no parasitics.
R1 _40_/X sum[3] 1.000e-04
.ends

.end
