* Pin loading of the processor tile: supply, loop filter, reference, enable, clock load
vsup vdd 0 {supply}
vctrl_source ctrl_source 0 {vc}
rctrl ctrl_source vctrl 10k
cctrl vctrl 0 10p
vref_source ref_source 0 {supply-0.4}
rref ref_source vref 10k
cref vref 0 1p
ren en_source en 1k
xvco vctrl vref en clk vdd 0 vco
cload clk 0 100f
