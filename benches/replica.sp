Replica DC sweep: swing and VBP over the control range
.include ip/vco.spice

vsup vdd 0 {vdd}
vctrl vctrl 0 0.75
ven en 0 {vdd}
vrefsrc vref 0 {vdd-0.4}

xtuning vctrl eni mirror vbn vdd 0 tuning
xenable en eni enb mirror vbn vbp s1n vboost vrep vref vdd 0 enable
xcore s1p s1n s2p s2n s3p s3n s4p s4n vbn vboost vref vbp vbp vrep enb vdd 0 core

.control
set num_threads=1
dc vctrl 0.3 1.2 0.1
let swing_mv = 1000*(v(vdd) - v(vrep))
let vbp_v = v(vbp)
let index = 0
while index < length(swing_mv)
  let vc = 3 + index
  let swing = swing_mv[index]
  let vbp = vbp_v[index]
  echo "swing_mv_$&vc = $&swing"
  echo "vbp_v_$&vc = $&vbp"
  let index = index + 1
end
.endc
.end
