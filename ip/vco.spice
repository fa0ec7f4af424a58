* Whole VCO: tuning, core, clock buffer and enable
.include tuning.spice
.include core.spice
.include clock_buffer.spice
.include enable.spice

.subckt vco vctrl vref en clk vdd vss
xtuning vctrl eni mirror vbn vdd vss tuning
xenable en eni enb mirror vbn vbp s1n vboost vrep vref vdd vss enable
* OTA output and load gates joined here; the loop bench breaks them apart
xcore s1p s1n s2p s2n s3p s3n s4p s4n vbn vboost vref vbp vbp vrep enb vdd vss core
xclock s1p s1n s2p s2n s3p s3n s4p s4n vbn eni enb clk vdd vss clock_buffer
.ends vco
