* pair, extracted by Magic
.subckt pair a b t vdd vss b3
X0 a g t vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 t g a vdd sky130_fd_pr__pfet_01v8_lvt ad=3 pd=8 as=0.5 ps=3 w=5 l=0.5
X2 a g t vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=5 l=1
X3 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 a b vss sky130_fd_pr__res_high_po_0p69 l=7.6
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=4
C0 a vss 1.5e-15
C1 vdd a 2e-15
C2 a b3 4e-15
C3 vdd vss 3e-14
C4 a b 2e-17
C5 t a 8e-16
.ends pair
