Stall margin: the clock buffer's ring-activity detector at 400 MHz, the slowest point of the band
.include ip/vco.spice
.include benches/tile.spice
.param supply={vdd} vc=0.75

* EN rises 2 ns into each run, from power-down
ven en_source 0 pulse(0 {vdd} 2n 100p 100p 1 2)

.control
set num_threads=1
* the drawn clock buffer is extracted flat, so its inner nets carry the xopen_ prefix
save v(clk) v(vdd) v(xvco.xclock.xopen_stall) v(xvco.xclock.xopen_activeb) v(xvco.xclock.xopen_ready)
let target = 400e6
source $ROOT/benches/search.ngs

* DETECTOR OVER THE LAST 200 NS
* STALL must stay well below an NMOS threshold, and ACTIVEB and READY near VDD
if done = 1
  destroy
  alterparam vc = $&vc_try
  reset
  tran 20p 402n
  let half = v(vdd)[0] / 2
  meas tran first when v(clk)=$&half rise=1 from=202n
  meas tran last when v(clk)=$&half rise=51 from=202n
  meas tran stall_peak max v(xvco.xclock.xopen_stall) from=202n to=402n
  meas tran activeb_low min v(xvco.xclock.xopen_activeb) from=202n to=402n
  meas tran ready_low min v(xvco.xclock.xopen_ready) from=202n to=402n
  let f_final = 50e-6 / (last - first)
  echo "f_mhz = $&f_final"
  echo "stall_peak_v = $&stall_peak"
  echo "activeb_low_v = $&activeb_low"
  echo "ready_low_v = $&ready_low"
end
echo "search_done = $&done"
.endc
.end
