Duty loop: gain and phase margin with the loop opened at the duty sense input
.include ip/vco.spice
.param supply={vdd} vc=0.85

* PINS
vsup vdd 0 {supply}
vctrl_source ctrl_source 0 {vc}
rctrl ctrl_source vctrl 10k
cctrl vctrl 0 10p
vref_source ref_source 0 {supply-0.4}
rref ref_source vref 10k
cref vref 0 1p
ven en_source 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren en_source en 1k
cload clk 0 100f

* WHOLE VCO, DUTY SENSE OPENED
* the blocks of ip/vco.spice, with the clock buffer's duty sense on its own input
xtuning vctrl eni mirror vbn vdd 0 tuning
xenable en eni enb mirror vbn vbp s1n vboost vrep vref vdd 0 enable
xcore s1p s1n s2p s2n s3p s3n s4p s4n vbn vboost vref vbp vbp vrep enb vdd 0 core
xclock s1p s1n s2p s2n s3p s3n s4p s4n vbn eni enb clk sensein vdd 0 clock_buffer_open

* VOLTAGE INJECTION
* Ten 8 mV tones at 2.5 to 25 MHz in series from CLK to the sense input, with Schroeder phases
* to keep the sum near 40 mV. CLK is driven at a few hundred ohms and the sense input is
* 120 kohm, so voltage injection alone reads the loop gain.
vt1 sensein n1 sin(0 8m 2.5meg 0 0 0)
vt2 n1 n2 sin(0 8m 5meg 0 0 324)
vt3 n2 n3 sin(0 8m 7.5meg 0 0 252)
vt4 n3 n4 sin(0 8m 10meg 0 0 144)
vt5 n4 n5 sin(0 8m 12.5meg 0 0 0)
vt6 n5 n6 sin(0 8m 15meg 0 0 180)
vt7 n6 n7 sin(0 8m 17.5meg 0 0 324)
vt8 n7 n8 sin(0 8m 20meg 0 0 72)
vt9 n8 n9 sin(0 8m 22.5meg 0 0 144)
vt10 n9 clk sin(0 8m 25meg 0 0 180)

* PROBE FILTERS
* Identical two-pole 100 MHz filters on both sides of the injection take the 700 MHz clock
* out before the tones are read. They are buffered, so they load neither node.
eret retbuf 0 clk 0 1
rret1 retbuf ret1 1k
cret1 ret1 0 1.59p
eret2 retbuf2 0 ret1 0 1
rret2 retbuf2 ret 1k
cret2 ret 0 1.59p
efwd fwdbuf 0 sensein 0 1
rfwd1 fwdbuf fwd1 1k
cfwd1 fwd1 0 1.59p
efwd2 fwdbuf2 0 fwd1 0 1
rfwd2 fwdbuf2 fwd 1k
cfwd2 fwd 0 1.59p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(ret) v(fwd)
tran 20p 642n
wrdata duty_loop.txt v(clk) v(en) v(ret) v(fwd)
.endc
.end
