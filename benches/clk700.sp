Clock at 700 MHz: duty, swing and power into 100 fF
.include ip/vco.spice
.include benches/tile.spice
.param supply={vdd} vc=0.8

* EN rises 2 ns into each run, from power-down
ven en_source 0 pulse(0 {vdd} 2n 100p 100p 1 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(en) v(vctrl) i(vsup)
let target = 700e6
source $ROOT/benches/search.ngs

* FINAL RECORD
* the trials stop once the ring has settled, and only this run lasts 400 ns after EN
if done = 1
  destroy
  alterparam vc = $&vc_try
  reset
  tran 20p 402n
  wrdata clk700.txt v(clk) v(en) v(vctrl) i(vsup)
end
echo "search_done = $&done"
.endc
.end
