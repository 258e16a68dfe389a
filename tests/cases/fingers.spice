* cell, extracted by Magic
.subckt cell a b c vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 vss b a vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.05 ps=12.1 w=10 l=0.15
X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X3 a c vss vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X4 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X5 c c vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.122 pd=1.42 as=0.122 ps=1.42 w=0.42 l=8
X6 c c vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.122 pd=1.42 as=0.122 ps=1.42 w=0.42 l=8
X7 a b vss sky130_fd_pr__res_high_po_0p35 l=40
C0 a vss 1.2f
.ends cell
