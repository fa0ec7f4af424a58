* Differential delay cell: NMOS pair, split triode PMOS loads, long-channel tail
.subckt delay_cell inp inn outp outn vbn vbp enb vdd vss

* INPUT PAIR
* wide pair keeps Vov near 0.15 V, so a 0.4 V input steers the whole tail
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TAIL
* 3x the VBN diode, L = 1.5 um for low supply pushing
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* FIXED LOADS
* gate on ENB, deep triode near 22 kohm at ff_hot: about 60% of the smallest 400 MHz current at 0.4 V
xlf1 outn enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xlf2 outp enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18

* CONTROLLED LOADS
* carries the rest of the tail, up to about 240 uA at ff_hot with VBP above 0.15 V
xlc1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NODE CAPACITANCE
* inverted NMOS gate, flat over the VDD - 0.4 V to VDD swing, sets most of C
xc1 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends delay_cell
