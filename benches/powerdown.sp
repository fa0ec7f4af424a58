Power-down: supply current after EN falls with the VCO running at Vctrl = 1.2 V
.include ip/vco.spice
.include benches/tile.spice
.param supply={vdd} vc=1.2

* EN high from 2 ns to 200 ns, then low
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd} 200n {vdd} 200.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) i(vsup)
tran 20p 400n
wrdata powerdown.txt v(clk) v(en) i(vsup)
.endc
.end
