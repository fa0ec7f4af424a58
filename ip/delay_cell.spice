* Differential delay cell: NMOS pair, split triode PMOS loads, long-channel tail
.subckt delay_cell inp inn outp outn vbn vbp enb vdd vss

* INPUT PAIR
* wide pair keeps Vov near 0.15 V, so a 0.4 V input steers the whole tail
* junctions as drawn: four 3 um fingers each, common-centroid, each output on two inner
* strips and the tail at both ends, which Magic gives to xm1
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=2.4 as=3.6 pd=13.6 ps=20.4
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=2.4 as=2.4 pd=13.6 ps=13.6

* TAIL
* the size of the VBN diode, which carries three times the converter current; L = 1.5 um for low supply pushing
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.5 ad=5.4 as=3.6 pd=29.4 ps=19.6

* FIXED LOADS
* gate on ENB, deep triode near 22 kohm at ff_hot: about 60% of the smallest 400 MHz current at 0.4 V
xlf1 outn enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.52 as=0.26 pd=3.4 ps=1.7
xlf2 outp enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.52 as=0.26 pd=3.4 ps=1.7

* CONTROLLED LOADS
* carries the rest of the tail, up to about 240 uA at ff_hot with VBP above 0.15 V
* drawn as the pair, VDD at both ends
xlc1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=2.4 as=3.6 pd=13.6 ps=20.4
xlc2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=2.4 as=2.4 pd=13.6 ps=13.6

* NODE CAPACITANCE
* inverted NMOS gate, flat over the VDD - 0.4 V to VDD swing, sets most of C
xc1 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.8 as=0.8 pd=4.8 ps=4.8
xc2 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends delay_cell
