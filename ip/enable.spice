* Enable buffer, bias references, power-down clamps and start kick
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
* the start kick, none of which may fade at low tail current. The diode
* and its copies are short, so that VBOOST charges within 5 ns of EN.
xsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrf rtop vboost vss sky130_fd_pr__res_high_po w=0.35 l=20
xfd vboost vboost vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfc vboost enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLOOR CURRENT
* A twentieth of the boost reference, about 2.5 uA into the tuning mirror and
* 7.5 uA in every tail, keeps the OTA and its loop biased below the band. It
* follows the supply as a resistor reference does, but it is too small a part
* of the band current to push the frequency. A floor large enough to regulate
* the replica at Vctrl = 0.3 V moved the frequency by 11 % over the supply.
xfo floor vboost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ENB DELAY
* ENB delayed by about 2 ns in an RC, for the mirror kick below
xrs enb slow vss sky130_fd_pr__res_high_po w=0.35 l=20
xcs vss slow vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1p late slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n late slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd2p enbd late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n enbd late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* START KICK
* The ring's phase is set by a step, because an imbalance that fades over
* 10 ns with the replica node seeds the ring no more than 1 uA of leakage on a
* ring node does. TRIP rises once the replica node is about 0.2 V above VREF,
* and a few ns later, as the ring's gain rises, 10 uA drawn from one ring node
* is cut within about 0.1 ns.
xst1 trip vrep start_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xst2 vdd vref start_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xstt start_tail vboost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TRIP's load, 4 uA or 0.4 of the pair's tail
xsb trip_bias vboost vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsd trip_bias trip_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl trip trip_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIP floats with EN low, since its currents come from VBOOST
xsu trip eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Before the trip TRIP sits only a Vds above the pair's tail, 0.57 to 0.84 V,
* so the first inverter's threshold is set well above VDD/2
xt1n trip_b trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p trip_b trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2n trip_c trip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p trip_c trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xt3n start_on trip_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3p start_on trip_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xss start start_on start_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA while the replica node is high
xsk start_sink vboost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR KICK
* in the same window the tuning mirror's gate is pulled down from VDD, where
* power-down leaves it, so VBN charges at once instead of waiting for the
* converter current to discharge 1 pF of mirror gates
xk1 floor eni kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 kick enbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends enable
