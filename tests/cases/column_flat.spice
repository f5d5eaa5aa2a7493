* a flat column as an extraction writes it: one cell, nets named after the schematic's
.subckt column bl blb wl0 precharge_n vdd vss
X0 xcell15_q xcell15_qb vss vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.36 ps=3.1 w=1.26 l=0.15
X1 xcell15_qb xcell15_q vss vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.36 ps=3.1 w=1.26 l=0.15
X2 bl wl0 xcell15_qb vss sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X3 blb wl0
+ xcell15_q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
C0 bl vss 4.2f
.ends
