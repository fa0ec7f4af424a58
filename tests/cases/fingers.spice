* two-finger pair, a shorted dummy, a resistor and a capacitor
.subckt pair a b g vss
X0 a g t vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.4 as=0.3 ps=1.7 w=3 l=0.15
X1 t g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.7 as=0.9 ps=5.1 w=3 l=0.15
X2 b g t vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.4 as=0.6 ps=3.4 w=3 l=0.3
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=10.8 as=168.6 ps=938.2 w=5 l=1
X4 a b vss sky130_fd_pr__res_high_po_2p85 l=4
C0 a vss 1.5f
.ends pair
