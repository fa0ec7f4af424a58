Band top: the whole VCO at Vctrl = 1.2 V
.include ip/vco.spice
.include benches/tile.spice
.param supply={vdd} vc=1.2

* EN rises 2 ns into the run, from power-down
ven en_source 0 pulse(0 {vdd} 2n 100p 100p 1 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en)
tran 20p 402n
wrdata clock.txt v(clk) v(en)
.endc
.end
