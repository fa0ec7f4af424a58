Start kick: ring start after enable with 1 uA drawn from either side of stage 1
.include ip/vco.spice
.include benches/tile.spice
.param supply={vdd} vc=0.75 side=1

* EN low from the start, so the run begins powered down, and rising at 10 ns
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})

* BENCH DISTURBANCE
* 1 uA drawn from s1p or s1n from EN to the end, so that it acts while the tails come on
ikick_p xvco.s1p 0 pwl(0 0 10n 0 10.1n {1u*side})
ikick_n xvco.s1n 0 pwl(0 0 10n 0 10.1n {1u*(1-side)})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xvco.s4p) v(xvco.s4n)

tran 20p 260n
wrdata start_kick_p.txt v(en) v(xvco.s4p) v(xvco.s4n)
destroy

alterparam side = 0
reset
tran 20p 260n
wrdata start_kick_n.txt v(en) v(xvco.s4p) v(xvco.s4n)
destroy
.endc
.end
