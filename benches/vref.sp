VREF: frequency sensitivity to the swing reference at the target frequency, 600 MHz by default
.include ip/vco.spice
.param supply={vdd} vc=0.8 target=600e6
.csparam goal={target}

* PINS
* the tile's loading, with VREF stepped through its 10 kohm and 1 pF by +20 mV at 160 ns
* and to -20 mV at 320 ns, both after the 150 ns search trials
vsup vdd 0 {supply}
vctrl_source ctrl_source 0 {vc}
rctrl ctrl_source vctrl 10k
cctrl vctrl 0 10p
vref_source ref_source 0 pwl(0 {supply-0.4} 160n {supply-0.4} 160.1n {supply-0.38}
+ 320n {supply-0.38} 320.1n {supply-0.42})
rref ref_source vref 10k
cref vref 0 1p
ven en_source 0 pulse(0 {supply} 2n 100p 100p 1 2)
ren en_source en 1k
xvco vctrl vref en clk vdd 0 vco
cload clk 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vref) v(vdd) v(xvco.vbp) v(xvco.s1p) v(xvco.s1n)
let target = goal
source $ROOT/benches/search.ngs

* VREF STEPS
if done = 1
  destroy
  alterparam vc = $&vc_try
  reset
  tran 20p 480n
  wrdata vref.txt v(clk) v(vref) v(vdd) v(xvco.vbp) v(xvco.s1p) v(xvco.s1n)
end
echo "search_done = $&done"
echo "vctrl_v = $&vc_try"
.endc
.end
