Replica loop: gain and phase margin with the loop broken at VBP
.include ip/vco.spice
.param vc=0.75

* PINS
* each copy has its own pin networks, because the current injection
* drives its copy to large AC voltages that shared pins would carry over
vsup vdd 0 {vdd}
ven en_source 0 {vdd}
vref_source ref_source 0 {vdd-0.4}
vctrl_source ctrl_source 0 {vc}
ren_v en_source en_v 1k
rref_v ref_source vref_v 10k
cref_v vref_v 0 1p
rctrl_v ctrl_source vctrl_v 10k
cctrl_v vctrl_v 0 10p
ren_i en_source en_i 1k
rref_i ref_source vref_i 10k
cref_i vref_i 0 1p
rctrl_i ctrl_source vctrl_i 10k
cctrl_i vctrl_i 0 10p

* VOLTAGE INJECTION
* OTA output on the minus side, load gates on the plus side
xtuning_v vctrl_v eni_v mirror_v vbn_v vdd 0 tuning
xenable_v en_v eni_v enb_v mirror_v vbn_v vbp_v s1n_v vboost_v vrep_v vref_v vdd 0 enable
xcore_v s1p_v s1n_v s2p_v s2n_v s3p_v s3n_v s4p_v s4n_v vbn_v vboost_v vref_v vbp_v vota_v vrep_v enb_v vdd 0 core
vinject vbp_v vota_v dc 0 ac 1

* CURRENT INJECTION
* an identical copy, so one AC run gives both injections
xtuning_i vctrl_i eni_i mirror_i vbn_i vdd 0 tuning
xenable_i en_i eni_i enb_i mirror_i vbn_i vbp_i s1n_i vboost_i vrep_i vref_i vdd 0 enable
xcore_i s1p_i s1n_i s2p_i s2n_i s3p_i s3n_i s4p_i s4n_i vbn_i vboost_i vref_i vbp_i vota_i vrep_i enb_i vdd 0 core
vsense vota_i vbp_i dc 0
iinject 0 vbp_i dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let index = 0
while index < 10
  let vc_try = 0.3 + 0.1 * index
  let millivolts = 300 + 100 * index
  alterparam vc = $&vc_try
  reset

  * operating point, from the core's ports alone so that the extracted core serves
  op
  let vbp_op = v(vbp_v)
  let swing = v(vdd) - v(vrep_v)
  echo "point $&millivolts mV: vbp $&vbp_op V, swing $&swing V"
  destroy

  ac dec 40 10k 10g
  let tv = -v(vota_v) / v(vbp_v)
  let ti = -i(vsense) / (1 + i(vsense))
  set suffix = "$&millivolts"
  wrdata loop_{$suffix}.txt tv ti
  destroy
  let index = index + 1
end
.endc
.end
