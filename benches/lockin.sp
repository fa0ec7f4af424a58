Lock-in: period settling after a control step from 0.3 V to mid-band while running
.include ip/vco.spice
.param supply={vdd}

* PINS
* The control pin is stepped through 1 kohm with a 1 ns edge, without the
* 10 pF loop filter, whose own 100 ns time constant would hide the VCO's.
vsup vdd 0 {supply}
vctrl_source ctrl_source 0 pwl(0 0.3 250n 0.3 251n 0.75)
rctrl ctrl_source vctrl 1k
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
save v(clk) v(vctrl)
tran 20p 652n
wrdata lockin.txt v(clk) v(vctrl)
.endc
.end
