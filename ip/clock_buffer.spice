* Stage-4 preamplifier, comparators, cross-coupled inverter chains and duty-cycle loop that square the ring into CLK
.subckt clock_buffer s1p s1n s2p s2n s3p s3n s4p s4n vbn en enb clk vdd vss
xopen s1p s1n s2p s2n s3p s3n s4p s4n vbn en enb clk clk vdd vss clock_buffer_open
.ends clock_buffer

* The duty sense has its own input (SENSEIN), so that the duty-loop bench can open the loop there
.subckt clock_buffer_open s1p s1n s2p s2n s3p s3n s4p s4n vbn en enb clk sensein vdd vss

* MIRROR RAIL
* l=0.15 PMOS mirrors leak about 50 nA/um at ff_hot when off, so their sources sit on a gated rail
* wide for a drop near 20 mV at 160 uA, l=0.18 to keep its own leakage low
xhd vdm enb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=4.8 as=6 pd=27.2 ps=34

* PREAMPLIFIER, STAGE 4
* Q4P follows S4P. The resistor loads take the inputs about 0.3 V below the ring common mode, so the
* comparator pairs below stay out of deep triode at ss_cold, and amplify the ring's 0.18 V swing about 2.1 times at 700 MHz.
* one w=6 gate on each ring node, the gate area of the two w=3 comparator gates it replaces
xp4a q4n s4p t4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.5 pd=7.6 ps=9.5
xp4b q4p s4n t4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.5 pd=7.6 ps=9.5
* 4/9 of a ring tail, 48 uA at 700 MHz at tt
xp4t t4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=3.2 as=3.2 pd=16.8 ps=16.8
* about 16 kohm, 0.38 V drop at balance at 700 MHz
xr4n vdd q4n vss sky130_fd_pr__res_high_po w=0.35 l=15
xr4p vdd q4p vss sky130_fd_pr__res_high_po w=0.35 l=15

* COMPARATOR A
* OUTA follows Q4P
xna1 pa1 q4p ta vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.6 as=0.75 pd=4.6 ps=5.75
xna2 pa2 q4n ta vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.6 as=0.75 pd=4.6 ps=5.75
* half the ring tail (54 uA at 700 MHz at tt), so the comparator speed follows the ring; a third
* was too slow once drawn, with OUTA stuck short of the rails above 850 MHz at ss_cold
xta ta vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1.5 ad=1.8 as=3.6 pd=9.8 ps=19.6
* the lower input common mode leaves room for a larger Vsg, so the diodes are narrow: half the node capacitance of w=2
xpa1 pa1 pa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xpa2 pa2 pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
* mirrors of 3; the MA side is 37 % wider because the trim pair sinks 20 uA from MA at balance
xpa3 outa pa1 vdm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.6 as=1.2 pd=3.8 ps=7.6
xpa4 ma pa2 vdm vdd sky130_fd_pr__pfet_01v8 w=4.11 l=0.15 ad=0.822 as=1.644 pd=4.91 ps=9.82
* NMOS mirror at l=0.5, a quarter of the gate area it had at l=1, so that MA follows the pair at
* sf_cold; at l=0.15 its mismatch alone moved the duty by 5 % rms
xma ma ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.4 as=0.2 pd=3.6 ps=1.8
xna4 outa ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.2 as=0.2 pd=1.8 ps=1.8
* power-down: diodes to VDD and the NMOS mirror to VSS, so no mirror conducts
xsa1 pa1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xsa2 pa2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xsa3 ma enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64

* COMPARATOR B
* OUTB follows Q4N, a copy of A with the inputs swapped
xnb1 pb1 q4n tb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.6 as=0.75 pd=4.6 ps=5.75
xnb2 pb2 q4p tb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.6 as=0.75 pd=4.6 ps=5.75
xtb tb vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1.5 ad=1.8 as=3.6 pd=9.8 ps=19.6
xpb1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xpb2 pb2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xpb3 outb pb1 vdm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.6 as=1.2 pd=3.8 ps=7.6
xpb4 mb pb2 vdm vdd sky130_fd_pr__pfet_01v8 w=4.11 l=0.15 ad=0.822 as=1.644 pd=4.91 ps=9.82
xmb mb mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.4 as=0.2 pd=3.6 ps=1.8
xnb4 outb mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.2 as=0.2 pd=1.8 ps=1.8
xsb1 pb1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xsb2 pb2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xsb3 mb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64

* OUTPUT CLAMPS
* OUTA low and OUTB high with EN low, so CLK is held low
xca outa enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xcb outb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
* off copies of the opposite clamp, so both outputs carry the same junctions
xcad outa vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xcbd outb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64

* CHAIN A
* fanout near 2.5 a stage up to the 100 fF load, except the first stage, which is doubled
* to drive its wire from the comparator rows to the chain rows; PMOS at l=0.18 for leakage
xa1n a1 outa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.336 as=0.336 pd=2.48 ps=2.48
xa1p a1 outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.8 as=0.8 pd=4.8 ps=4.8
xa2n a2c a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xa2p a2c a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.96 as=0.96 pd=5.6 ps=5.6
xa3n a3c a2c vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=1 as=1 pd=5.8 ps=5.8
xa3p a3c a2c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.2 as=2.4 pd=6.8 ps=13.6
* CLK driver, a NOR of A3C and the gate latch GATE, so CLK stays low until the ring runs.
* The header is twice the signal PMOS, so the pair pulls up as a single w=9 device.
xa4n clk a3c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=2.4 pd=6.8 ps=13.6
xa4p clk a3c a4top vdd sky130_fd_pr__pfet_01v8 w=14 l=0.18 ad=2.8 as=3.5 pd=15.6 ps=19.5
xa4h a4top gate vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.18 ad=6.3 as=5.6 pd=35.1 ps=31.2
* carries no current while GATE is high, since the header is then off
xa4g clk gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
* Taps give the gate flip-flop A2 and A3, in the order of the chain, so that their wire and
* gates stay off the cross-coupled nodes. Chain B has the mirror image.
xa2tn a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xa2tp a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8
xa3tn a3 a2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xa3tp a3 a2c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8

* CHAIN B
xb1n b1 outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.336 as=0.336 pd=2.48 ps=2.48
xb1p b1 outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.8 as=0.8 pd=4.8 ps=4.8
xb2n b2c b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xb2p b2c b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.96 as=0.96 pd=5.6 ps=5.6
xb3n b3c b2c vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=1 as=1 pd=5.8 ps=5.8
xb3p b3c b2c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.2 as=2.4 pd=6.8 ps=13.6
* copy of the CLK driver with its header always on, left unloaded: B3C must see the same gates
* as A3C, but CLK itself is not cross-coupled. CLKB runs from the first ring edge.
xb4n clkb b3c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=2.4 pd=6.8 ps=13.6
xb4p clkb b3c b4top vdd sky130_fd_pr__pfet_01v8 w=14 l=0.18 ad=2.8 as=3.5 pd=15.6 ps=19.5
xb4h b4top vss vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.18 ad=6.3 as=5.6 pd=35.1 ps=31.2
xb4g clkb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
* B3 feeds the cycle count of the hold; B2 drives nothing
xb2tn b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xb2tp b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8
xb3tn b3 b2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xb3tp b3 b2c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8

* CROSS-COUPLED KEEPERS
* at nodes 2 and 3 about a third of the stage that drives the node. Node 1 keepers are short, for hysteresis:
* when the ring dies the comparators follow it down to a few mV, and a weaker latch let their
* offset cut the last CLK pulse to 0.16 ns. They are as wide as the first inverter's NMOS,
* since at w=0.42 the doubled first inverter and its drawn wire overrode them again.
xk1an b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xk1ap b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8
xk1bn a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xk1bp a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8
xk2an b2c a2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xk2ap b2c a2c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8
xk2bn a2c b2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xk2bp a2c b2c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8
xk3an b3c a3c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xk3ap b3c a3c vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.96 as=0.96 pd=5.6 ps=5.6
xk3bn a3c b3c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xk3bp a3c b3c vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.96 as=0.96 pd=5.6 ps=5.6

* DUTY SENSE
* CLK averaged against VDD through two 120 kohm resistors, so SENSE1 sits at VDD(1 + D)/2 and the
* error pair below has headroom at ss_cold. The pull-up opens with EN low.
xrsense1 sensein sense1 vss sky130_fd_pr__res_high_po w=0.35 l=110
xspull pull enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8
xrpull pull sense1 vss sky130_fd_pr__res_high_po w=0.35 l=110
xcsense1 vss sense1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
xrsense2 sense1 sense2 vss sky130_fd_pr__res_high_po w=0.35 l=110
* the second pole is cut off and SENSE parked on REF while the loop holds, so it starts from
* balance; the PMOS carries the signal, since these nodes sit near 0.75 VDD
xgsn sense2 run sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xgsp sense2 hold sense vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.8 as=0.8 pd=4.8 ps=4.8
xgpn sense hold ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xgpp sense run ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.8 as=0.8 pd=4.8 ps=4.8
xcsense2 vss sense vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.6 as=0.6 pd=3.8 ps=3.8

* DUTY REFERENCE
* 0.741 VDD rather than 0.75 VDD: the averaging resistor, the error amplifier and the slower
* rising edge of the gated CLK driver together read about 1.9 % of duty high at tt, and this
* ratio takes it out
xsreft reftop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=0.8 as=1.6 pd=4.8 ps=9.6
xrref1 reftop ref vss sky130_fd_pr__res_high_po w=0.35 l=105
xrref2 ref refbot vss sky130_fd_pr__res_high_po w=0.35 l=300
xsrefb refbot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.8 as=0.8 pd=4.8 ps=4.8
* 80 fF, which settles REF within 30 ns of EN and still keeps the sense switches off it
xcref vss ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=1.2 as=1.2 pd=6.8 ps=6.8

* ERROR AMPLIFIER
* TRIM rises when the duty is high
xea1 eadiode sense eatail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.8 as=0.4 pd=5.6 ps=2.8
xea2 trim ref eatail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.4 as=0.4 pd=2.8 ps=2.8
* 6 uA at 700 MHz at tt
xeat eatail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
* wide for a low Vsg, which leaves TRIM room to rise at ss_cold
xea3 eadiode eadiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=2.4 pd=9.6 ps=14.4
xea4 trim eadiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=1.6 pd=9.6 ps=9.6
* integrator, 0.2 pF with a 20 kohm zero near the pole of the sense filter
xrint trim trimzero vss sky130_fd_pr__res_high_po w=0.35 l=18
xcint vss trimzero vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=2 as=2 pd=10.8 ps=10.8

* TRIM PAIR
* steers 40 uA (700 MHz, tt) between the NMOS mirror inputs: more from MB stretches OUTB high and cuts the duty.
* Near weak inversion, so 0.1 V of TRIM covers the whole range. 3/8 of a ring tail: a quarter ran out
* of range under mismatch at tt, and a half wound the loop up far enough in short stalls to cut
* CLK pulses at ss_cold.
xtrima ma trimref trimtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.8 as=1.2 pd=5.6 ps=8.4
xtrimb mb trim trimtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.8 as=0.8 pd=5.6 ps=5.6
xtrimt trimtail vbn vss vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=2.7 as=2.7 pd=15.1 ps=15.1

* TRIM REFERENCE
* two diodes on 25 uA put TRIMREF at 1.27 V (tt) to 1.36 V (ss_cold), high enough for the PMOS of the hold
* switch. The current is ten times the error amplifier's offset current, so the hold does not pull TRIMREF.
xtrb1 trimbias vbn vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1.5 ad=1.12 as=2.24 pd=6.4 ps=12.8
xtrb2 trimbias trimbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=3 as=2 pd=17.4 ps=11.6
xtrb3 trimref trimbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2 as=2 pd=11.6 ps=11.6
xtrd1 trimref trimref trimstack vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=20 as=24 pd=104 ps=124.8
xtrd2 trimstack trimstack trimfoot vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=20 as=24 pd=104 ps=124.8
* with EN low the stack opens and TRIMREF goes to VDD, so at wake-up it settles from above through the diodes
xtrs trimfoot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.8 as=1.6 pd=4.8 ps=9.6
xtru trimref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8

* HOLD
* The loop holds, with TRIM on TRIMREF and SENSE parked on REF, and CLK stays low, until filter B
* has counted about ten cycles of chain B and filter A, charged from EN, has crossed the idle
* threshold, about 13 ns after EN. The gate flip-flop then opens CLK on chain A's own edges.
* Filter A takes EN rather than chain A, so that the release never waits on chain A's untrimmed duty.
xract en activea vss sky130_fd_pr__res_high_po w=0.35 l=184
xcact vss activea vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=2 as=1 pd=11.6 ps=5.8
* Filter B counts cycles rather than averaging a level. The comparators sit static and
* unbalanced until the ring runs, and level filters on A2 and CLKB were then both charged, one
* before and one after the comparators settled, so CLK started in the ring's first fast cycles.
* Each rise of B3 shares the pump, charged to VDD while B3 was low, with the count capacitor.
xpump pump b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
* the share switch is a transmission gate, since an NMOS alone stops near the idle threshold at ss_cold
xsharen pump b3 activeb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xsharep pump clkb activeb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xcpump vss pump vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.4 as=0.4 pd=2.8 ps=2.8
* PMOS to VDD, so the count capacitor is inverted over the whole count and stays linear
xcactb vdd activeb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=2 as=1 pd=11.6 ps=5.8
* Both filters are emptied while EN is low, so a wake-up soon after power-down waits as long as
* the first. EN sits low then, and the share switch is off, so the switches draw nothing.
xdisa activea enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xdisb activeb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
* weak pull-up, and a reset while EN is low
xidlep idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
xidler idle en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xidlea idle activea idlemid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.8 as=0.4 pd=4.8 ps=2.4
xidleb idlemid activeb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.4 as=0.8 pd=2.4 ps=4.8
* Once released the hold stays latched until STALL or EN low sets IDLE. The latch is held by EN
* rather than by filter B, because at the release filter B has only just crossed, and a latch
* that weak let READY take a nanosecond to rise.
xidlel idle ready idlelatch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.084 pd=1.64 ps=0.82
xidlee idlelatch en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.084 as=0.168 pd=0.82 ps=1.64
xrdyn ready idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xrdyp ready idle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.8 as=0.8 pd=4.8 ps=4.8

* Re-arm when the ring stops with EN high. Neither filter drops while EN is high, so STALL
* times out on the edges of chain B instead: 280 kohm pulls it up, and every fall of B3
* shares it with SINK, emptied while B3 was high. At 400 MHz it peaks below
* 0.25 V at every corner. It times out about 13 ns after the last fall at tt, and up to 38 ns
* at ss_cold when the ring stops with B3 low, since SINK then stays on STALL.
xstallr vdd stall vss sky130_fd_pr__res_high_po w=0.35 l=300
* PMOS to VDD, inverted while STALL is low; 75 fF, and SINK twice that
xstallc vdd stall vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=1.2 as=0.6 pd=7.6 ps=3.8
xsinkc vdd sink vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.8 as=0.9 pd=10.6 ps=5.3
xsinkd sink b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.2 as=0.4 pd=1.4 ps=2.8
xsinks sink clkb stall vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.2 as=0.4 pd=1.4 ps=2.8
xempty activeb stall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
* STALLB has hysteresis: once STALL crosses the inverter's threshold the weak PMOS takes it to
* VDD, so the re-arm is one edge; the next fall of B3 takes STALL far below it again
xstbn stallb stall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xstbp stallb stall vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xstallh stall stallb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.168 as=0.168 pd=1.64 ps=1.64
* A timeout sets IDLE at once, over the latch, so READY falls in one step
xidles idle stallb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.8 as=0.8 pd=4.8 ps=4.8
* While the hold is armed the master is cleared. GATE is set directly, within about 5 ns, only
* by a timeout or by EN low: CLK has then not moved for the timeout, so no short pulse can
* follow, and the flip-flop would not clock a stopped ring.
xmlc master idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.084 as=0.168 pd=0.82 ps=1.64
xgset gate stallb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xgen gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64

* GATE FLIP-FLOP
* READY passes the master while A3 is low and the slave while A3 is high, so GATE changes
* only early in a low phase of CLK and the first CLK pulse is whole
xmln master a2 ready vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xmlp master a3 ready vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.8 as=0.8 pd=4.8 ps=4.8
* cleared while EN is low, so every wake-up starts with CLK gated
xmlr master enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.084 as=0.168 pd=0.82 ps=1.64
* The master's inverter drives the 50 fF of the header gate through the slave. Its pull-down and
* the slave's NMOS are w=2, so GATE opens within half a low phase at ss_cold.
xmbn masterb master vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.8 as=0.8 pd=4.8 ps=4.8
xmbp masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.8 as=0.8 pd=4.8 ps=4.8
* master keepers at l=1, by W/L 1/16 of the NMOS switch and 1/26 of the PMOS switch that write
* them, but enough to settle a half-written master within half a cycle
xmfn master masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.168 as=0.168 pd=1.64 ps=1.64
xmfp master masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.168 as=0.168 pd=1.64 ps=1.64
xsln gate a3 masterb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.8 as=0.8 pd=4.8 ps=4.8
xslp gate a2 masterb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.8 as=0.8 pd=4.8 ps=4.8
* GATE keepers at l=4, about a twentieth of the switches that write them
xgkn gatekeep gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xgkp gatekeep gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xgfn gate gatekeep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
xgfp gate gatekeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64

* LOOP RELEASE
* the loop follows READY about 15 ns later, by when CLK normally runs and the sense filter has settled on it
xrlate ready readylate vss sky130_fd_pr__res_high_po w=0.35 l=184
xclate vss readylate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.6 as=0.8 pd=9.6 ps=4.8
xholdin hold readylate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xholdip hold readylate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xrunn run hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64
xrunp run hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.168 as=0.168 pd=1.64 ps=1.64
xholdn trim hold trimref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xholdp trim run trimref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.4 as=0.4 pd=2.8 ps=2.8

* DUMMY PREAMPLIFIERS, STAGES 1 TO 3
* the stage-4 preamplifier again, so every ring node sees the same gate; w=6 gate capacitors
* stand in for the two comparator gates on each output, which keeps the Miller load within a few percent
xp1a q1n s1p t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.5 pd=7.6 ps=9.5
xp1b q1p s1n t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.5 pd=7.6 ps=9.5
xp1t t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=3.2 as=3.2 pd=16.8 ps=16.8
xr1n vdd q1n vss sky130_fd_pr__res_high_po w=0.35 l=15
xr1p vdd q1p vss sky130_fd_pr__res_high_po w=0.35 l=15
xc1n vss q1n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.4 as=2.4 pd=12.8 ps=12.8
xc1p vss q1p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.4 as=2.4 pd=12.8 ps=12.8

xp2a q2n s2p t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.5 pd=7.6 ps=9.5
xp2b q2p s2n t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.5 pd=7.6 ps=9.5
xp2t t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=3.2 as=3.2 pd=16.8 ps=16.8
xr2n vdd q2n vss sky130_fd_pr__res_high_po w=0.35 l=15
xr2p vdd q2p vss sky130_fd_pr__res_high_po w=0.35 l=15
xc2n vss q2n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.4 as=2.4 pd=12.8 ps=12.8
xc2p vss q2p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.4 as=2.4 pd=12.8 ps=12.8

xp3a q3n s3p t3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.5 pd=7.6 ps=9.5
xp3b q3p s3n t3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.5 pd=7.6 ps=9.5
xp3t t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=3.2 as=3.2 pd=16.8 ps=16.8
xr3n vdd q3n vss sky130_fd_pr__res_high_po w=0.35 l=15
xr3p vdd q3p vss sky130_fd_pr__res_high_po w=0.35 l=15
xc3n vss q3n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.4 as=2.4 pd=12.8 ps=12.8
xc3p vss q3p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.4 as=2.4 pd=12.8 ps=12.8
.ends clock_buffer_open
