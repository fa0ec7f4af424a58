* Degenerated NMOS voltage-to-current converter with PMOS mirror to VBN
.subckt tuning vctrl en mirror vbn vdd vss

* CONVERTER
* wide, near weak inversion, so that Vgs and its spread over corners stay small
xmc mirror vctrl source vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* about 5 kohm at tt: 470 MHz at Vctrl = 0.75 V with the extracted core. A lower value
* reaches 550 MHz there but starves the loads, and the ring stops, at Vctrl = 1.2 V
xrd source switch vss sky130_fd_pr__res_high_po w=1.41 l=22
* enable switch below the resistor, far from the VCTRL gate
xmen switch en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS MIRROR
* wide for headroom at ss_cold, L = 1.5 um for low supply pushing
xpd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gain of 3 into a full-size diode, so VBN charges its 1.5 pF quickly at enable
xpo vbn mirror vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* VBN DIODE
* the size of a ring tail
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* WIRE LOAD
* estimated wire load of VBN to the core and the clock buffer
cwbn vbn vss 20f
.ends tuning
