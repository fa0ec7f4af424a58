* Replica half-cell and symmetrical OTA that set the load gates
.subckt replica_bias vbn vboost vref vbp vota vrep enb vdd vss

* REPLICA HALF-CELL
* one side of a delay cell with its input fully on, carrying the whole tail current
xm1 vrep vdd rtail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=2.4 as=3.6 pd=13.6 ps=20.4
xmt rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.5 ad=5.4 as=3.6 pd=29.4 ps=19.6
xlf vrep enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.52 as=0.26 pd=3.4 ps=1.7
xlc vrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=2.4 as=3.6 pd=13.6 ps=20.4

* OTA INPUT PAIR
* narrow and long: strong inversion keeps gm low for the current it carries
xn1 d1 vrep ota_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.4 as=0.2 pd=3.6 ps=1.8
xn2 d2 vref ota_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.2 as=0.2 pd=1.8 ps=1.8

* OTA TAIL
* a sixth of a ring tail: gm follows the ring current, the boost pairs give the slew
xnt ota_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=1.2 as=1.2 pd=6.8 ps=6.8

* SLEW BOOST
* A 40:1 pair steers its tail into the pull-up side once the replica node is
* more than about 0.15 V above VREF, as it is at wake-up, and the mirrored pair
* steers into the pull-down side once it is as far below, as after a control
* step up. Near balance both leak the same 1/41 of their tails, so the
* offsets cancel. The pull-down pair is the smaller because xbd1's gate sits on
* the replica node, where 80 um2 of gate put a pole near 15 MHz at ss_cold.
xbu1 d1 vrep boost_up vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.6 as=1.6 pd=8.8 ps=8.8
xbu2 vdd vref boost_up vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=32 as=38.4 pd=168 ps=201.6
* tails from the boost reference, about 100 uA whatever the control voltage
xbut boost_up vboost vss vss sky130_fd_pr__nfet_01v8 w=17 l=1 ad=6.8 as=3.4 pd=35.6 ps=17.8
xbd1 vdd vrep boost_down vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=8 as=12 pd=43.2 ps=64.8
xbd2 d2 vref boost_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xbdt boost_down vboost vss vss sky130_fd_pr__nfet_01v8 w=17 l=1 ad=3.4 as=3.4 pd=17.8 ps=17.8

* LEVEL-SHIFTED LOADS
* The PMOS load gates hang a follower Vgs below the drains, so the pair and
* boost drains sit about 0.3 to 0.45 V below VDD. A plain PMOS diode holds
* them a Vsg below VDD, which leaves the pair no drain voltage at sf, -40 C,
* 1.71 V. The follower Vgs stays below abs(Vtp), so the loads stay saturated.
xp1 d1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=1.6 pd=9.6 ps=9.6
xp2 d2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=1.6 pd=9.6 ps=9.6
* wide and long followers near weak inversion, for the smallest Vgs
xf1 vdd d1 g1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2 as=4 pd=10.8 ps=21.6
xf2 vdd d2 g2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2 as=2 pd=10.8 ps=10.8
* follower sinks of about 7 uA from the boost reference
xfs1 g1 vboost vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.6 as=0.8 pd=9.6 ps=4.8
xfs2 g2 vboost vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8

* OTA MIRRORS
* output mirrors of 2, for the slew VBP needs at wake-up
xp3 vota g1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=3.2 as=3.2 pd=19.2 ps=19.2
xp4 d4 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=3.2 as=4 pd=19.2 ps=24
xn4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=3.2 as=1.6 pd=17.6 ps=8.8
xn3 vota d4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8

* COMPENSATION
* PMOS gate to VDD, inverted wherever the loads conduct, so its value holds over corners
* About 7 pF at the operating point. It sets the crossover only at the first
* regulating steps, where the loop must cross well below the zero and the
* replica pole (worst at sf, -40 C, 1.71 V). Above the zero the loop gain is
* gm Rz times the replica gain, so the crossover at 1.2 V does not move with it.
xcc vdd vbp_comp vdd vdd sky130_fd_pr__pfet_01v8 w=56.25 l=20 ad=7.03 as=7.03 pd=34.06 ps=34.06
* about 600 ohm in series places a zero near 40 MHz, which takes back the phase
* of the replica pole where the crossover is highest
xrz vbp vbp_comp vss sky130_fd_pr__res_high_po w=2.85 l=4
.ends replica_bias
