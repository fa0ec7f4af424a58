Start-up: replica swing after a 1 us supply ramp at Vctrl = 1.2 V
.include ip/vco.spice

* SUPPLY RAMP
* EN rides on the supply, VREF follows it 0.4 V below
vsup vdd 0 pwl(0 0 1u {vdd})
ven en_source 0 pwl(0 0 1u {vdd})
ren en_source en 1k
vref_source ref_source 0 pwl(0 0 {0.4u/vdd} 0 1u {vdd-0.4})
rref ref_source vref 10k
cref vref 0 1p
vctrl_source ctrl_source 0 1.2
rctrl ctrl_source vctrl 10k
cctrl vctrl 0 10p

xtuning vctrl eni mirror vbn vdd 0 tuning
xenable en eni enb mirror vbn vbp s1n vboost vrep vref vdd 0 enable
xcore s1p s1n s2p s2n s3p s3n s4p s4n vbn vboost vref vbp vbp vrep enb vdd 0 core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vrep)
tran 20p 1.3u uic
wrdata startup.txt v(vdd) v(vrep)
.endc
.end
