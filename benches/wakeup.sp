Wake-up: settling of the period after EN rises, at 550 MHz
.include ip/vco.spice
.include benches/tile.spice
.param supply={vdd} vc=0.75

* EN high from 2 ns, low from 202 ns to 252 ns, then high to the end
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd} 202n {vdd} 202.1n 0 252n 0 252.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(en) v(xvco.vbp) v(vctrl) v(xvco.s4p) v(xvco.s4n)
let target = 550e6
source $ROOT/benches/search.ngs

* WAKE-UP RECORD
* 200 ns running, 50 ns powered down, 400 ns after EN rises again
if done = 1
  destroy
  alterparam vc = $&vc_try
  reset
  tran 20p 652.1n
  wrdata wakeup.txt v(clk) v(en) v(xvco.vbp) v(vctrl) v(xvco.s4p) v(xvco.s4n)
  destroy
end
echo "search_done = $&done"
echo "vctrl_v = $&vc_try"
.endc
.end
