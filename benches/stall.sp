Stall: CLK through a control dip below the band, a step down from VDD and a train of short dips, each from 550 MHz
.include ip/vco.spice
.param supply={vdd} vc=0.75 vout=0.3 short=0

* PINS
* The control pin leaves mid-band at 250 ns for VOUT and comes back at 500 ns,
* through 1 kohm into the loop filter's 10 pF, as a PLL's charge pump drives it
* during acquisition. The search trials end before the excursion.
vsup vdd 0 {supply}
* With short=1 and vout=vc the source dips to 0.3 V instead for 14, 18 and 24 ns from
* 250, 420 and 590 ns, so that the pin reaches about 0.43, 0.39 and 0.35 V and the ring
* stops for about as long as the hold takes to re-arm.
vctrl_source long_source 0 pwl(0 {vc} 250n {vc} 251n {vout} 500n {vout} 501n {vc})
vshort ctrl_source long_source pwl(0 0 250n 0 251n {short*(0.3-vc)} 265n {short*(0.3-vc)}
+ 266n 0 420n 0 421n {short*(0.3-vc)} 439n {short*(0.3-vc)} 440n 0 590n 0
+ 591n {short*(0.3-vc)} 615n {short*(0.3-vc)} 616n 0)
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 10p
vref_source ref_source 0 {supply-0.4}
rref ref_source vref 10k
cref vref 0 1p
ven en_source 0 pwl(0 0 2n 0 2.1n {supply})
ren en_source en 1k
xvco vctrl vref en clk vdd 0 vco
cload clk 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(vctrl) v(xvco.s4p) v(xvco.s4n)
let target = 550e6
source $ROOT/benches/search.ngs

* DIP AND STEP RECORDS
* the dip goes to 0.3 V, below every corner's stall point, and the step
* comes back from VDD, far above the band
if done = 1
  let vhigh = v(vdd)[0]
  set high = "$&vhigh"
  destroy
  alterparam vc = $&vc_try
  alterparam vout = 0.3
  reset
  tran 20p 920n
  wrdata stall_dip.txt v(clk) v(vctrl) v(xvco.s4p) v(xvco.s4n)
  destroy
  alterparam vout = $high
  reset
  tran 20p 920n
  wrdata stall_step.txt v(clk) v(vctrl) v(xvco.s4p) v(xvco.s4n)
  destroy
  alterparam vout = $&vc_try
  alterparam short = 1
  reset
  tran 20p 920n
  wrdata stall_short.txt v(clk) v(vctrl)
  destroy
end
echo "search_done = $&done"
echo "vctrl_v = $&vc_try"
.endc
.end
