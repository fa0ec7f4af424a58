Supply: frequency shift over 1.71 to 1.89 V from 600 MHz at 1.8 V
.include ip/vco.spice
.include benches/tile.spice
.param supply=1.8 vc=0.8

* EN rises 2 ns into each run, from power-down
ven en_source 0 pulse(0 {supply} 2n 100p 100p 1 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd)
let target = 600e6
source $ROOT/benches/search.ngs

* SUPPLY ENDS
* same control voltage, VREF follows the supply in the tile
if done = 1
  wrdata supply_180.txt v(clk)
  destroy
  alterparam supply = 1.71
  reset
  tran 20p 150n
  wrdata supply_171.txt v(clk)
  destroy
  alterparam supply = 1.89
  reset
  tran 20p 150n
  wrdata supply_189.txt v(clk)
  destroy
end
echo "search_done = $&done"
echo "vctrl_v = $&vc_try"
.endc
.end
