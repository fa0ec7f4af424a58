Clock buffer: stage-4 outputs at 700 MHz into 100 fF, then powered down

* SUPPLY
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* RING STAGES
* normalized trapezoids at 700 MHz with 350 ps edges, stages T/8 apart as in the ring
vtr1 tr1 0 pulse(0 1 0 350p 350p 364.29p 1428.57p)
vtr2 tr2 0 pulse(0 1 178.57p 350p 350p 364.29p 1428.57p)
vtr3 tr3 0 pulse(0 1 357.14p 350p 350p 364.29p 1428.57p)
vtr4 tr4 0 pulse(0 1 535.71p 350p 350p 364.29p 1428.57p)

* RING RUNNING
* drops to 0 as the ring stops, so every ring node rises to VDD
vrun run 0 pulse(1 0 150n 1n 1n 1 2)

bs1p o1p 0 v = {vdd} - 0.26*v(run)*(1 - v(tr1))
bs1n o1n 0 v = {vdd} - 0.26*v(run)*v(tr1)
bs2p o2p 0 v = {vdd} - 0.26*v(run)*(1 - v(tr2))
bs2n o2n 0 v = {vdd} - 0.26*v(run)*v(tr2)
bs3p o3p 0 v = {vdd} - 0.26*v(run)*(1 - v(tr3))
bs3n o3n 0 v = {vdd} - 0.26*v(run)*v(tr3)
bs4p o4p 0 v = {vdd} - 0.26*v(run)*(1 - v(tr4))
bs4n o4n 0 v = {vdd} - 0.26*v(run)*v(tr4)

* triode PMOS load of the ring and its node capacitance
* the RC leaves 0.17 V of swing on each node, near VDD - 0.13 V, as the ring gives at 700 MHz
r1p o1p s1p 7.5k
r1n o1n s1n 7.5k
r2p o2p s2p 7.5k
r2n o2n s2n 7.5k
r3p o3p s3p 7.5k
r3n o3n s3n 7.5k
r4p o4p s4p 7.5k
r4n o4n s4n 7.5k
c1p s1p 0 40f
c1n s1n 0 40f
c2p s2p 0 40f
c2n s2n 0 40f
c3p s3p 0 40f
c3n s3n 0 40f
c4p s4p 0 40f
c4n s4n 0 40f

* TAIL BIAS
* 80 uA ring tail at 700 MHz, a third of it in the VBN diode
ibias 0 vbn pulse(26.67u 0 150n 1n 1n 1 2)
xnd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* stands in for the enable block, which parks VBN at VSS
xnc vbn enbsrc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ENABLE
venp ensrc 0 pulse({vdd} 0 150n 100p 100p 1 2)
venn enbsrc 0 pulse(0 {vdd} 150n 100p 100p 1 2)
ren ensrc en 1k
renb enbsrc enb 1k

* DEVICE UNDER TEST
xdut s1p s1n s2p s2n s3p s3n s4p s4n vbn en enb clk vdd 0 clock_buffer
cload clk 0 100f

.control
set num_threads=1
tran 2p 250n

* LEVELS AND DUTY OVER 20 CYCLES
* from 110 ns, once the duty-cycle loop has settled
meas tran first when v(clk)=v(half) rise=1 from=110n
let start = first
let rise = first
let high = 0
let top = 10
let bottom = -10
let count = 0
while count lt 20
  meas tran fall when v(clk)=v(half) fall=1 from=$&rise
  meas tran next when v(clk)=v(half) rise=1 from=$&fall
  meas tran peak max v(clk) from=$&rise to=$&fall
  meas tran valley min v(clk) from=$&fall to=$&next
  let high = high + fall - rise
  if peak lt top
    let top = peak
  end
  if valley gt bottom
    let bottom = valley
  end
  let rise = next
  let count = count + 1
end
let duty = 100*high/(rise - start)
let freq = 20/(rise - start)/1e6

* SUPPLY CURRENT
meas tran irun avg i(vsup) from=$&start to=$&rise
meas tran ioff avg i(vsup) from=190n to=250n
meas tran clkoff max v(clk) from=190n to=250n
let idd_run = -irun*1e6
let idd_off = -ioff*1e6
let power = idd_run*v(half)[0]*2

echo "clk_f_mhz = $&freq"
echo "clk_high_v = $&top"
echo "clk_low_v = $&bottom"
echo "duty_pct = $&duty"
echo "idd_ua_run = $&idd_run"
echo "power_uw_run = $&power"
echo "idd_ua_off = $&idd_off"
echo "clk_off_v = $&clkoff"
.endc
.end
