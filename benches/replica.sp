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
let index = 0
let least_margin = 10
while index < 10
  let vc_try = 0.3 + 0.1 * index
  let vc = 3 + index
  alter vctrl dc = $&vc_try
  op
  let swing = 1000 * (v(vdd) - v(vrep))
  let vbp_op = v(vbp)
  echo "swing_mv_$&vc = $&swing"
  echo "vbp_v_$&vc = $&vbp_op"

  * OTA and boost saturation margins, and the compensation capacitance
  * inner devices are read here, so run this bench with --schematic
  let margins = vector(4)
  let margins[0] = v(xcore.xbias.d1) - v(xcore.xbias.ota_tail) - @m.xcore.xbias.xn1.msky130_fd_pr__nfet_01v8[vdsat]
  let margins[1] = v(xcore.xbias.d2) - v(xcore.xbias.ota_tail) - @m.xcore.xbias.xn2.msky130_fd_pr__nfet_01v8[vdsat]
  let margins[2] = v(xcore.xbias.d1) - v(xcore.xbias.boost_up) - @m.xcore.xbias.xbu1.msky130_fd_pr__nfet_01v8[vdsat]
  let margins[3] = v(xcore.xbias.d2) - v(xcore.xbias.boost_down) - @m.xcore.xbias.xbd2.msky130_fd_pr__nfet_01v8[vdsat]
  let comp_pf = 1e12 * @m.xcore.xbias.xcc.msky130_fd_pr__pfet_01v8[cgg]
  echo "point $&vc: saturation margins $&margins V, compensation $&comp_pf pF"
  if vecmin(margins) < least_margin
    let least_margin = vecmin(margins)
  end
  if index = 4
    echo "vbp_comp_pf = $&comp_pf"
  end
  destroy
  let index = index + 1
end
echo "ota_margin_v = $&least_margin"
.endc
.end
