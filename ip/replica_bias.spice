* Replica half-cell and symmetrical OTA that set the load gates
.subckt replica_bias vbn vboost vref vbp vota vrep enb vdd vss

* REPLICA HALF-CELL
* one side of a delay cell with its input fully on, carrying the whole tail current
xm1 vrep vdd rtail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xlf vrep enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xlc vrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* OTA INPUT PAIR
* narrow and long: strong inversion keeps gm low for the slew current, and the
* large Vgs keeps the pair saturated below the PMOS diodes
xn1 d1 vrep ota_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 d2 vref ota_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA TAIL
* a sixth of a ring tail: gm follows the ring current, the boost pairs give the slew
xnt ota_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SLEW BOOST
* an 80:1 pair steers its tail into the pull-up diode once the replica node is
* more than about 0.2 V above VREF, as it is at wake-up. The linear pair alone
* gives about 5 mV/ns there, because that error can never exceed 0.4 V.
xbu1 d1 vrep boost_up vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbu2 vdd vref boost_up vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
* tails from the floor reference, about 100 uA whatever the control voltage
xbut boost_up vboost vss vss sky130_fd_pr__nfet_01v8 w=34 l=2 ad=9.86 as=9.86 pd=68.58 ps=68.58
* the same pair with both gates on VREF puts an equal leak into the other diode
xbd1 vdd vref boost_down vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
xbd2 d2 vref boost_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdt boost_down vboost vss vss sky130_fd_pr__nfet_01v8 w=34 l=2 ad=9.86 as=9.86 pd=68.58 ps=68.58

* OTA MIRRORS
* wide diodes near weak inversion keep the pair drains up, so the pair still
* steers while the replica node sits near VDD at wake-up
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* output mirrors of 2, for the slew VBP needs at wake-up
xp3 vota d1 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xp4 d4 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xn4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 vota d4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMPENSATION
* PMOS gate to VDD, inverted wherever the loads conduct, so its value holds over corners
* 5 pF puts the crossover near a quarter of the replica pole
xcc vdd vbp_comp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
* about 600 ohm in series places a zero near 55 MHz, which takes back the phase
* of the replica pole at ss_cold, where the crossover is highest
xrz vbp vbp_comp vss sky130_fd_pr__res_high_po w=2.85 l=4

* WIRE LOAD
* estimated wire load of the VBP line along the ring and of the replica node
cwbp vbp vss 20f
cwrep vrep vss 3f
.ends replica_bias
