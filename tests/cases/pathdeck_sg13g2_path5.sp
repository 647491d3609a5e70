* Path from b[0] v to cout v
.include "models.sp"
.include "path_5.subckt"
.tran 1e-13 2.11e-09

.print tran v(b[0]) v(_29_/A) v(_29_/Y) v(_30_/B) v(_30_/Y) v(_31_/A1) v(_31_/Y) v(_32_/A) v(_32_/Y) v(_34_/A) v(_34_/Y) v(_35_/A) v(_35_/Y) v(_42_/A) v(_42_/Y) v(_43_/A) v(_43_/Y) v(_44_/A) v(_44_/Y) v(_45_/A) v(_45_/Y) v(cout)

**************
* Input source
**************

v1 b[0] 0 pwl(
+0.000e+00 1.200e+00
+5.490e-10 0.000e+00
+2.113e-09 0.000e+00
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
xstage7 _35_/A _35_/Y _42_/A stage7
xstage8 _42_/A _42_/Y _43_/A stage8
xstage9 _43_/A _43_/Y _44_/A stage9
xstage10 _44_/A _44_/Y _45_/A stage10
xstage11 _45_/A _45_/Y cout stage11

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

.subckt stage7 _35_/A _35_/Y _42_/A
* Gate _35_ A -> Y
x_35_ _35_/Y _35_/A _35_/B _35_/VDD _35_/VSS sg13g2_nand2_1
v1 _35_/B 0 1.200
v2 _35_/VDD 0 1.200
v3 _35_/VSS 0 0.000

* Load pins
x_37_ _37_/Y _37_/A1 _37_/A2 _37_/B1 _37_/VDD _37_/VSS sg13g2_a21oi_1
v4 _37_/A2 0 0.000
v5 _37_/B1 0 0.000
v6 _37_/VDD 0 1.200
v7 _37_/VSS 0 0.000

x_46_ _46_/X _46_/A _46_/B _46_/VDD _46_/VSS sg13g2_xor2_1
v8 _46_/A 0 0.000
v9 _46_/VDD 0 1.200
v10 _46_/VSS 0 0.000

* Net _12_
* Net has no parasitics.
R1 _35_/Y _37_/A1 1.000e-04
R2 _35_/Y _42_/A 1.000e-04
R3 _35_/Y _46_/B 1.000e-04
.ends

.subckt stage8 _42_/A _42_/Y _43_/A
* Gate _42_ A -> Y
x_42_ _42_/Y _42_/A _42_/B _42_/VDD _42_/VSS sg13g2_nand2_1
v1 _42_/B 0 1.200
v2 _42_/VDD 0 1.200
v3 _42_/VSS 0 0.000

* Load pins
* Net _18_
* Net has no parasitics.
R1 _42_/Y _43_/A 1.000e-04
.ends

.subckt stage9 _43_/A _43_/Y _44_/A
* Gate _43_ A -> Y
x_43_ _43_/Y _43_/A _43_/B _43_/VDD _43_/VSS sg13g2_nand2_1
v1 _43_/B 0 1.200
v2 _43_/VDD 0 1.200
v3 _43_/VSS 0 0.000

* Load pins
* Net _19_
* Net has no parasitics.
R1 _43_/Y _44_/A 1.000e-04
.ends

.subckt stage10 _44_/A _44_/Y _45_/A
* Gate _44_ A -> Y
x_44_ _44_/Y _44_/A _44_/B _44_/VDD _44_/VSS sg13g2_nand2_1
v1 _44_/B 0 1.200
v2 _44_/VDD 0 1.200
v3 _44_/VSS 0 0.000

* Load pins
* Net _20_
* Net has no parasitics.
R1 _44_/Y _45_/A 1.000e-04
.ends

.subckt stage11 _45_/A _45_/Y cout
* Gate _45_ A -> Y
x_45_ _45_/Y _45_/A _45_/B _45_/VDD _45_/VSS sg13g2_nand2_1
v1 _45_/B 0 1.200
v2 _45_/VDD 0 1.200
v3 _45_/VSS 0 0.000

* Load pins
* Net cout
* Net has no parasitics.
R1 _45_/Y cout 1.000e-04
.ends

.end
