Dips: CLK through control dips of 10 to 40 ns below the band, from 550 MHz
.include ip/vco.spice
.param supply={vdd} vc=0.75 dur=10n

* PINS
* The control pin dips to 0.3 V at 250 ns for DUR, through 1 kohm into the loop
* filter's 10 pF, so the ring stops for about as long as the stall timeout. GATE is
* read by its name in the drawn clock buffer.
vsup vdd 0 {supply}
vctrl_source ctrl_source 0 pwl(0 {vc} 250n {vc} 251n 0.3 {251n+dur} 0.3 {252n+dur} {vc})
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
save v(clk) v(vdd) v(vctrl) v(xvco.s4p) v(xvco.s4n) v(xvco.xclock.xopen_gate)
let target = 550e6
source $ROOT/benches/search.ngs

* DIP RECORDS, 10 TO 40 NS IN 2 NS STEPS
if done = 1
  destroy
  alterparam vc = $&vc_try
  let length = 10
  while length < 41
    let seconds = length * 1e-9
    alterparam dur = $&seconds
    reset
    tran 20p 700n
    set name = "dip_{$&length}.txt"
    wrdata $name v(clk) v(vctrl) v(xvco.s4p) v(xvco.s4n) v(xvco.xclock.xopen_gate)
    destroy
    let length = length + 2
  end
end
echo "search_done = $&done"
echo "vctrl_v = $&vc_try"
.endc
.end
