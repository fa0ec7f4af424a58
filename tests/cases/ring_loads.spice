* ring nodes with known loads: stage 1 even, stage 2 p heavier by 10 %,
* stage 3 n heavier by 10 %, stage 4 even in wiring with n carrying 2.6 against 2.4 um2
.subckt ring s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
Cw0 s1p vss 8e-15
Cw1 s1n vss 8e-15
Cw2 s1p s1n 2e-15
Cw3 s2p vss 1.1e-14
Cw4 s2n vss 1e-14
Cw5 s3p vss 1e-14
Cw6 s3n vss 1.15e-14
Cw7 s4p vdd 5e-15
Cw8 s4n vdd 5e-15
Cw9 s4p s3n 5e-15
Cw10 s4n s3p 5e-15
X0 s1n s4p t1 vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=6.8 as=0.6 ps=3.4 w=3 l=0.15
X1 t1 s4p s1n vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.4 as=1.2 ps=6.8 w=3 l=0.15
X2 s1p s4n t1 vss sky130_fd_pr__nfet_01v8 ad=2.4 pd=13.6 as=0.6 ps=3.4 w=3 l=0.15
X3 vdd vss s2p vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=3.4 as=2.4 ps=13.6 w=3 l=0.5
X4 s2n vss vdd vdd sky130_fd_pr__pfet_01v8 ad=2.4 pd=13.6 as=0.6 ps=3.4 w=3 l=0.5
X5 s3p s2n t3 vss sky130_fd_pr__nfet_01v8 ad=2.4 pd=13.6 as=0.6 ps=3.4 w=3 l=0.15
X6 s3n s2p t3 vss sky130_fd_pr__nfet_01v8 ad=2.4 pd=13.6 as=0.6 ps=3.4 w=3 l=0.15
X7 s4p s3n t4 vss sky130_fd_pr__nfet_01v8 ad=2.4 pd=13.6 as=0.6 ps=3.4 w=3 l=0.15
X8 s4n s3p t4 vss sky130_fd_pr__nfet_01v8 ad=2.6 pd=14.6 as=0.6 ps=3.4 w=3 l=0.15
X9 vss s1p vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.8 as=0 ps=0 w=2 l=1.5
R0 s1p s1n 1k
.ends ring
