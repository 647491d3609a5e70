(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "adder4")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "adder4")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a[3] _38_/A (0.0000::0.0000))
    (INTERCONNECT a[3] _41_/A (0.0000::0.0000))
    (INTERCONNECT a[2] _23_/A (0.0000::0.0000))
    (INTERCONNECT a[2] _36_/A (0.0000::0.0000))
    (INTERCONNECT a[1] _25_/A (0.0000::0.0000))
    (INTERCONNECT a[1] _33_/A (0.0000::0.0000))
    (INTERCONNECT a[0] _26_/A (0.0000::0.0000))
    (INTERCONNECT a[0] _28_/A (0.0000::0.0000))
    (INTERCONNECT b[3] _38_/B (0.0000::0.0000))
    (INTERCONNECT b[3] _41_/B (0.0000::0.0000))
    (INTERCONNECT b[2] _23_/B (0.0000::0.0000))
    (INTERCONNECT b[2] _36_/B (0.0000::0.0000))
    (INTERCONNECT b[1] _25_/B (0.0000::0.0000))
    (INTERCONNECT b[1] _33_/B (0.0000::0.0000))
    (INTERCONNECT b[0] _26_/B (0.0000::0.0000))
    (INTERCONNECT b[0] _29_/A (0.0000::0.0000))
    (INTERCONNECT cin _31_/A2 (0.0000::0.0000))
    (INTERCONNECT cin _48_/A (0.0000::0.0000))
    (INTERCONNECT _23_/Y _24_/A (0.0000::0.0000))
    (INTERCONNECT _23_/Y _43_/B (0.0000::0.0000))
    (INTERCONNECT _24_/Y _37_/B1 (0.0000::0.0000))
    (INTERCONNECT _25_/Y _35_/B (0.0000::0.0000))
    (INTERCONNECT _26_/Y _27_/A (0.0000::0.0000))
    (INTERCONNECT _26_/Y _49_/B (0.0000::0.0000))
    (INTERCONNECT _27_/Y _31_/B1 (0.0000::0.0000))
    (INTERCONNECT _28_/Y _30_/A (0.0000::0.0000))
    (INTERCONNECT _29_/Y _30_/B (0.0000::0.0000))
    (INTERCONNECT _30_/Y _31_/A1 (0.0000::0.0000))
    (INTERCONNECT _30_/Y _49_/A (0.0000::0.0000))
    (INTERCONNECT _31_/Y _32_/A (0.0000::0.0000))
    (INTERCONNECT _32_/Y _34_/A (0.0000::0.0000))
    (INTERCONNECT _32_/Y _47_/B (0.0000::0.0000))
    (INTERCONNECT _33_/X _34_/B (0.0000::0.0000))
    (INTERCONNECT _33_/X _47_/A (0.0000::0.0000))
    (INTERCONNECT _34_/Y _35_/A (0.0000::0.0000))
    (INTERCONNECT _35_/Y _37_/A1 (0.0000::0.0000))
    (INTERCONNECT _35_/Y _42_/A (0.0000::0.0000))
    (INTERCONNECT _35_/Y _46_/B (0.0000::0.0000))
    (INTERCONNECT _36_/X _37_/A2 (0.0000::0.0000))
    (INTERCONNECT _36_/X _42_/B (0.0000::0.0000))
    (INTERCONNECT _36_/X _46_/A (0.0000::0.0000))
    (INTERCONNECT _37_/Y _40_/B (0.0000::0.0000))
    (INTERCONNECT _38_/X _39_/A (0.0000::0.0000))
    (INTERCONNECT _38_/X _44_/B (0.0000::0.0000))
    (INTERCONNECT _39_/Y _40_/A (0.0000::0.0000))
    (INTERCONNECT _40_/X sum[3] (0.0000::0.0000))
    (INTERCONNECT _41_/Y _45_/B (0.0000::0.0000))
    (INTERCONNECT _42_/Y _43_/A (0.0000::0.0000))
    (INTERCONNECT _43_/Y _44_/A (0.0000::0.0000))
    (INTERCONNECT _44_/Y _45_/A (0.0000::0.0000))
    (INTERCONNECT _45_/Y cout (0.0000::0.0000))
    (INTERCONNECT _46_/X sum[2] (0.0000::0.0000))
    (INTERCONNECT _47_/X sum[1] (0.0000::0.0000))
    (INTERCONNECT _48_/Y _50_/A (0.0000::0.0000))
    (INTERCONNECT _49_/Y _50_/B (0.0000::0.0000))
    (INTERCONNECT _50_/X sum[0] (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _23_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0806::0.0806) (0.0606::0.0606))
    (IOPATH B Y (0.0892::0.0892) (0.0634::0.0634))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE _24_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0576::0.0577) (0.0394::0.0413))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _25_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0620::0.0620) (0.0475::0.0475))
    (IOPATH B Y (0.0712::0.0712) (0.0498::0.0498))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _26_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0806::0.0806) (0.0606::0.0606))
    (IOPATH B Y (0.0892::0.0892) (0.0634::0.0634))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE _27_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0576::0.0577) (0.0394::0.0413))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE _28_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0591::0.0591) (0.0351::0.0351))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE _29_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0586::0.0586) (0.0348::0.0348))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _30_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0696::0.0696) (0.0581::0.0581))
    (IOPATH B Y (0.0778::0.0778) (0.0610::0.0610))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE _31_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1204::0.1204) (0.0639::0.0669))
    (IOPATH A2 Y (0.1406::0.1406) (0.0588::0.0588))
    (COND A1 == 1'b1 && A2 == 1'b0
     (IOPATH B1 Y (0.1067::0.1073) (0.0336::0.0336)))
    (COND A1 == 1'b0 && A2 == 1'b1
     (IOPATH B1 Y (0.0840::0.0846) (0.0334::0.0334)))
    (COND A1 == 1'b0 && A2 == 1'b0
     (IOPATH B1 Y (0.0667::0.0673) (0.0332::0.0332)))
    (IOPATH B1 Y (0.1067::0.1073) (0.0336::0.0336))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE _32_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0776::0.0871) (0.0555::0.0686))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE _33_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.2166::0.2166) (0.0867::0.0867))
    (IOPATH A X (0.2014::0.2014) (0.1842::0.1842))
    (IOPATH B X (0.1980::0.1980) (0.0843::0.0843))
    (IOPATH B X (0.2116::0.2116) (0.1692::0.1692))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _34_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0566::0.0604) (0.0571::0.0571))
    (IOPATH B Y (0.0734::0.0819) (0.0782::0.0802))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _35_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1097::0.1156) (0.0829::0.0858))
    (IOPATH B Y (0.1140::0.1146) (0.0856::0.0880))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE _36_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.2528::0.2528) (0.0996::0.0996))
    (IOPATH A X (0.2379::0.2379) (0.1948::0.1948))
    (IOPATH B X (0.2344::0.2344) (0.0972::0.0972))
    (IOPATH B X (0.2474::0.2474) (0.1797::0.1797))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE _37_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1621::0.1621) (0.0912::0.0938))
    (IOPATH A2 Y (0.1750::0.1860) (0.1166::0.1197))
    (COND A1 == 1'b1 && A2 == 1'b0
     (IOPATH B1 Y (0.1365::0.1370) (0.0406::0.0406)))
    (COND A1 == 1'b0 && A2 == 1'b1
     (IOPATH B1 Y (0.1139::0.1144) (0.0404::0.0404)))
    (COND A1 == 1'b0 && A2 == 1'b0
     (IOPATH B1 Y (0.0884::0.0891) (0.0401::0.0401)))
    (IOPATH B1 Y (0.1365::0.1370) (0.0406::0.0406))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE _38_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1859::0.1859) (0.0753::0.0753))
    (IOPATH A X (0.1705::0.1705) (0.1753::0.1753))
    (IOPATH B X (0.1671::0.1671) (0.0729::0.0729))
    (IOPATH B X (0.1813::0.1813) (0.1604::0.1604))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE _39_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0715::0.0773) (0.0652::0.0679))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE _40_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1866::0.1880) (0.0788::0.0789))
    (IOPATH A X (0.1758::0.1759) (0.1745::0.1758))
    (IOPATH B X (0.1592::0.1792) (0.0887::0.1057))
    (IOPATH B X (0.1933::0.2024) (0.1524::0.1704))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _41_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0620::0.0620) (0.0475::0.0475))
    (IOPATH B Y (0.0712::0.0712) (0.0498::0.0498))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _42_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0760::0.0761) (0.0640::0.0656))
    (IOPATH B Y (0.0778::0.0899) (0.0841::0.0861))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _43_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0598::0.0658) (0.0462::0.0486))
    (IOPATH B Y (0.0697::0.0698) (0.0546::0.0566))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _44_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0540::0.0548) (0.0451::0.0478))
    (IOPATH B Y (0.0695::0.0754) (0.0716::0.0744))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _45_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0735::0.0796) (0.0587::0.0614))
    (IOPATH B Y (0.0814::0.0820) (0.0615::0.0639))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE _46_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1940::0.2048) (0.1243::0.1277))
    (IOPATH A X (0.2153::0.2178) (0.1813::0.1915))
    (IOPATH B X (0.1813::0.1814) (0.0963::0.0989))
    (IOPATH B X (0.1975::0.1990) (0.1725::0.1726))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE _47_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1899::0.1978) (0.1142::0.1175))
    (IOPATH A X (0.2078::0.2103) (0.1775::0.1849))
    (IOPATH B X (0.1639::0.1675) (0.0855::0.0855))
    (IOPATH B X (0.1914::0.1915) (0.1564::0.1594))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE _48_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0735::0.0735) (0.0428::0.0428))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _49_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0753::0.0753) (0.0648::0.0675))
    (IOPATH B Y (0.0832::0.0833) (0.0657::0.0680))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE _50_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1776::0.1776) (0.0788::0.0788))
    (IOPATH A X (0.1758::0.1758) (0.1662::0.1662))
    (IOPATH B X (0.1669::0.1682) (0.0776::0.0804))
    (IOPATH B X (0.1863::0.1882) (0.1589::0.1600))
   )
  )
 )
)
