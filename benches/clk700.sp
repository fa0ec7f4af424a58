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
* loop variables live in the constant plot, so that destroy keeps them
let half = 0
let t1 = 0
let t2 = 0
let f = 0
let vc_try = 0
let done = 0
let iteration = 0
let have_lo = 0
let have_hi = 0
let direction = 0
let target = 700e6

* COARSE PASS
* steps of 0.1 V from 0.845 V, towards the target, until two points bracket it or one is on it.
* The trials run at a 10 ps step to save time. The post reads only the final record, at 5 ps,
* and checks its frequency again.
let vc_lo = 0
let f_lo = 0
let vc_hi = 0
let f_hi = 0
let have_lo = 0
let have_hi = 0
let direction = 0
let vc_try = 0.845
while vc_try > 0.25
  if vc_try > 1.25
    break
  end
  alterparam vc = $&vc_try
  reset
  tran 10p 175n
  let half = v(vdd)[0] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk)=$&half rise=2 from=150n
  meas tran t2 when v(clk)=$&half rise=8 from=150n
  let f = 0
  if t2 > t1
    let f = 6 / (t2 - t1)
  end
  destroy
  if abs(f / target - 1) < 0.005
    let done = 1
    break
  end
  if f >= target
    let vc_hi = vc_try
    let f_hi = f
    let have_hi = 1
    if direction = 0
      let direction = -1
    end
  else
    let vc_lo = vc_try
    let f_lo = f
    let have_lo = 1
    if direction = 0
      let direction = 1
    end
  end
  if have_lo = 1
    if have_hi = 1
      break
    end
  end
  let vc_try = vc_try + 0.1 * direction
end

* REFINE
* regula falsi between oscillating points, bisection while the low end is stalled
let iteration = 0
while iteration < 10
  if done = 1
    break
  end
  if have_hi = 0
    break
  end
  if have_lo = 0
    break
  end
  if f_lo > 0
    let vc_try = vc_lo + (target - f_lo) * (vc_hi - vc_lo) / (f_hi - f_lo)
  else
    let vc_try = (vc_lo + vc_hi) / 2
  end
  alterparam vc = $&vc_try
  reset
  tran 10p 175n
  let half = v(vdd)[0] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk)=$&half rise=2 from=150n
  meas tran t2 when v(clk)=$&half rise=8 from=150n
  let f = 0
  if t2 > t1
    let f = 6 / (t2 - t1)
  end
  destroy
  if abs(f / target - 1) < 0.005
    let done = 1
    break
  end
  if f >= target
    let vc_hi = vc_try
    let f_hi = f
  else
    let vc_lo = vc_try
    let f_lo = f
  end
  let iteration = iteration + 1
end

* FINAL RECORD
* the trials stop once the ring has settled, and only this run lasts 400 ns after EN
if done = 1
  alterparam vc = $&vc_try
  reset
  tran 5p 402n
  wrdata clk700.txt v(clk) v(en) v(vctrl) i(vsup)
end
echo "search_done = $&done"
.endc
.end
