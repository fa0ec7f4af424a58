Clock buffer: driven by the ring's own delay cells near 700 MHz into 100 fF, then powered down
.include ip/vco.spice
.param vc=0.85

* SUPPLY AND PINS
* the clock buffer has its own supply source, so that its current is read alone
vsup vdd 0 {vdd}
vbuf vddbuf 0 {vdd}
vhalf half 0 {vdd/2}
vctrl_source ctrl_source 0 {vc}
rctrl ctrl_source vctrl 10k
cctrl vctrl 0 10p
vref_source ref_source 0 {vdd-0.4}
rref ref_source vref 10k
cref vref 0 1p

* ENABLE
* high from 2 ns to 272 ns
ven en_source 0 pulse(0 {vdd} 2n 100p 100p 270n 1)
ren en_source en 1k

* RING AND BIAS
* the blocks of ip/vco.spice, so that stages 3 and 4 drive the clock buffer with their own edges
xtuning vctrl eni mirror vbn vdd 0 tuning
xenable en eni enb mirror vbn vbp s1n vboost vrep vref vdd 0 enable
xcore s1p s1n s2p s2n s3p s3n s4p s4n vbn vboost vref vbp vbp vrep enb vdd 0 core

* DEVICE UNDER TEST
xdut s1p s1n s2p s2n s3p s3n s4p s4n vbn eni enb clk vddbuf 0 clock_buffer
cload clk 0 100f

.control
set num_threads=1
save v(clk) v(half) i(vbuf)
tran 20p 340n

* LEVELS AND WORST DUTY OVER 30 CYCLES
* from 220 ns, once the ring and the duty-cycle loop have settled
meas tran first when v(clk)=v(half) rise=1 from=220n
let start = first
let rise = first
let worst = 50
let top = 10
let bottom = -10
let count = 0
while count lt 30
  meas tran fall when v(clk)=v(half) fall=1 from=$&rise
  meas tran next when v(clk)=v(half) rise=1 from=$&fall
  meas tran peak max v(clk) from=$&rise to=$&fall
  meas tran valley min v(clk) from=$&fall to=$&next
  let duty = 100*(fall - rise)/(next - rise)
  if abs(duty - 50) gt abs(worst - 50)
    let worst = duty
  end
  if peak lt top
    let top = peak
  end
  if valley gt bottom
    let bottom = valley
  end
  let rise = next
  let count = count + 1
end
let freq = 30/(rise - start)/1e6

* SUPPLY CURRENT
meas tran irun avg i(vbuf) from=$&start to=$&rise
meas tran ioff avg i(vbuf) from=310n to=340n
meas tran clkoff max v(clk) from=310n to=340n
let idd_run = -irun*1e6
let idd_off = -ioff*1e6
let power = idd_run*v(half)[0]*2

echo "clk_f_mhz = $&freq"
echo "clk_high_v = $&top"
echo "clk_low_v = $&bottom"
echo "duty_pct = $&worst"
echo "idd_ua_run = $&idd_run"
echo "power_uw_run = $&power"
echo "idd_ua_off = $&idd_off"
echo "clk_off_v = $&clkoff"
.endc
.end
