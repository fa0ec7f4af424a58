Tune: frequency over the control range, linearity across the band
.include ip/vco.spice
.include benches/tile.spice
.param supply={vdd} vc=0.75

* EN rises 2 ns into each run, from power-down
ven en_source 0 pulse(0 {vdd} 2n 100p 100p 1 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(vctrl)
* loop variables live in the constant plot, so that destroy keeps them
let half = 0
let t1 = 0
let t2 = 0
let f = 0
let vc_try = 0
let done = 0
let iteration = 0

* COARSE PASS
* 0.3 to 1.2 V in 0.1 V steps; crossings taken between oscillating neighbours
let v400 = 0
let v700 = 0
let lo400 = 0
let flo400 = 0
let hi400 = 0
let fhi400 = 0
let lo700 = 0
let flo700 = 0
let hi700 = 0
let fhi700 = 0
let stall_lo = 0
let stall_hi = 0
let stall_fhi = 0
let step = 0
let vc_last = 0
let f_last = 0
let index = 0
while index < 10
  let vc_try = 0.3 + 0.1 * index
  alterparam vc = $&vc_try
  reset
  tran 20p 160n
  set suffix = "$&index"
  wrdata coarse_{$suffix}.txt v(clk) v(vctrl)
  let half = v(vdd)[0] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk)=$&half rise=2 from=125n
  meas tran t2 when v(clk)=$&half rise=5 from=125n
  let f = 0
  if t2 > t1
    let f = 3 / (t2 - t1)
  end
  destroy
  if f_last > 0
    if f > 0
      if v400 = 0
        if f >= 400e6
          let v400 = vc_last + (400e6 - f_last) * (vc_try - vc_last) / (f - f_last)
          let lo400 = vc_last
          let flo400 = f_last
          let hi400 = vc_try
          let fhi400 = f
        end
      end
      if v700 = 0
        if f >= 700e6
          let v700 = vc_last + (700e6 - f_last) * (vc_try - vc_last) / (f - f_last)
          let lo700 = vc_last
          let flo700 = f_last
          let hi700 = vc_try
          let fhi700 = f
        end
      end
    end
  end
  if v400 = 0
    if f >= 400e6
      if f_last = 0
        if stall_hi = 0
          let stall_lo = vc_last
          let stall_hi = vc_try
          let stall_fhi = f
        end
      end
    end
  end
  let vc_last = vc_try
  let f_last = f
  let index = index + 1
end

* STALLED LOW END
* where the point below the 400 MHz crossing does not oscillate, bisect
* until a point oscillates below 400 MHz, so the crossing is bracketed
let step = 0
while step < 6
  if v400 > 0
    break
  end
  if stall_hi = 0
    break
  end
  let vc_try = (stall_lo + stall_hi) / 2
  alterparam vc = $&vc_try
  reset
  tran 20p 160n
  set suffix = "$&step"
  wrdata bisect_{$suffix}.txt v(clk) v(vctrl)
  let half = v(vdd)[0] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk)=$&half rise=2 from=125n
  meas tran t2 when v(clk)=$&half rise=5 from=125n
  let f = 0
  if t2 > t1
    let f = 3 / (t2 - t1)
  end
  destroy
  if f = 0
    let stall_lo = vc_try
  else
    if f >= 400e6
      let stall_hi = vc_try
      let stall_fhi = f
    else
      let lo400 = vc_try
      let flo400 = f
      let hi400 = stall_hi
      let fhi400 = stall_fhi
      let v400 = lo400 + (400e6 - flo400) * (hi400 - lo400) / (fhi400 - flo400)
    end
  end
  let step = step + 1
end

* REFINE
* one regula falsi step on each crossing, because the converter knee bends
* the curve between 0.1 V steps
if v400 > 0
  alterparam vc = $&v400
  reset
  tran 20p 160n
  wrdata refine_0.txt v(clk) v(vctrl)
  let half = v(vdd)[0] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk)=$&half rise=2 from=125n
  meas tran t2 when v(clk)=$&half rise=5 from=125n
  let f = 0
  if t2 > t1
    let f = 3 / (t2 - t1)
  end
  destroy
  if f > 0
    if f < 400e6
      let v400 = v400 + (400e6 - f) * (hi400 - v400) / (fhi400 - f)
    else
      let v400 = lo400 + (400e6 - flo400) * (v400 - lo400) / (f - flo400)
    end
  end
end
if v700 > 0
  alterparam vc = $&v700
  reset
  tran 20p 160n
  wrdata refine_1.txt v(clk) v(vctrl)
  let half = v(vdd)[0] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk)=$&half rise=2 from=125n
  meas tran t2 when v(clk)=$&half rise=5 from=125n
  let f = 0
  if t2 > t1
    let f = 3 / (t2 - t1)
  end
  destroy
  if f > 0
    if f < 700e6
      let v700 = v700 + (700e6 - f) * (hi700 - v700) / (fhi700 - f)
    else
      let v700 = lo700 + (700e6 - flo700) * (v700 - lo700) / (f - flo700)
    end
  end
end

* SWEEP
* nine points from the 400 MHz to the 700 MHz crossing, both included
if v700 > v400
  if v400 > 0
    let index = 0
    while index < 9
      let vc_try = v400 + (v700 - v400) * index / 8
      alterparam vc = $&vc_try
      reset
      tran 20p 160n
      set suffix = "$&index"
      wrdata sweep_{$suffix}.txt v(clk) v(vctrl)
      destroy
      let index = index + 1
    end
  end
end
echo "coarse_v400 = $&v400"
echo "coarse_v700 = $&v700"
.endc
.end
