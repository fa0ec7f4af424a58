* Enable buffer, bias references, power-down clamps and start imbalance
.subckt enable en eni enb floor vbn vbp start vboost vrep vref vdd vss

* EN BUFFER
* ENB drives the nine fixed-load gates, about 0.1 pF
xi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n eni enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN CLAMPS
* VBN and VBP park at VSS, so VBP only rises at wake-up
xcn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp vbp enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST REFERENCE
* about 50 uA through 20 kohm for the replica OTA's slew boost, followers and
* the start imbalance, none of which may fade at low tail current. The diode
* and its copies are short, so that VBOOST charges within 5 ns of EN.
xsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrf rtop vboost vss sky130_fd_pr__res_high_po w=0.35 l=20
xfd vboost vboost vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfc vboost enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLOOR CURRENT
* Two copies of the ring's fixed load in series, mirrored into the tuning
* mirror, give every tail 1.2 (ss_cold) to 1.8 (ff_hot) times what the fixed
* load carries at 0.4 V, so the replica loop regulates down to Vctrl = 0.3 V.
* The floor must also stay below the 400 MHz current at ff_hot (about 49 uA),
* which one saturated copy or a resistor reference spreads too far to meet.
xfl1 nstack enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xfl2 ncopy enb nstack vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xfn ncopy ncopy vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfo floor ncopy vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.7 as=0.7 pd=5.38 ps=5.38

* ENB DELAY
* ENB delayed by about 2 ns in an RC, for the mirror kick below
xrs enb slow vss sky130_fd_pr__res_high_po w=0.35 l=20
xcs vss slow vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1p late slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n late slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd2p enbd late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n enbd late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* START IMBALANCE
* A 40:1 pair pulls about 10 uA from one ring node while the replica node is
* well above VREF, that is until the loads regulate and the ring has gain,
* and fades as the replica node comes down to VREF. The ring then grows from
* this imbalance and not from the simulator's rounding. At balance the
* narrow side keeps 1/41 of the tail.
xst1 start vrep start_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xst2 vdd vref start_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xstt start_tail vboost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR KICK
* in the same window the tuning mirror's gate is pulled down from VDD, where
* power-down leaves it, so VBN charges at once instead of waiting for the
* converter current to discharge 1 pF of mirror gates
xk1 floor eni kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 kick enbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends enable
