Device facts: thresholds at the lengths used and high-poly sheet resistance
.param supply={vdd}
vsup vdd 0 {vdd}

* NMOS, pair and tail lengths, |Vds| = 0.1 V
xn_pair dn1 gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_tail dn2 gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdn1 dn1 0 0.1
vdn2 dn2 0 0.1
vgn gn 0 0

* PMOS, controlled and fixed load lengths
xp_load dp1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_fixed dp2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdp1 dp1 0 {vdd-0.1}
vdp2 dp2 0 {vdd-0.1}
vgp gp vdd 0

* HIGH POLY
* two lengths, so the contact ends drop out of the sheet resistance
xr_short r1 0 0 sky130_fd_pr__res_high_po w=1.41 l=20
xr_long r2 0 0 sky130_fd_pr__res_high_po w=1.41 l=40
vr1 r1 0 1
vr2 r2 0 1

.control
set num_threads=1
op
let sheet = (1/(-i(vr2)) - 1/(-i(vr1))) / (20/1.41)
echo "rsheet_ohm_sq = $&sheet"

* constant-current threshold, 100 nA times W/L
dc vgn 0 1.2 0.002
let in1 = -i(vdn1)
let in2 = -i(vdn2)
meas dc vtn_l015_v when in1=2.667u
meas dc vtn_l150_v when in2=0.2667u

* the gate source sits on VDD, so its sweep is -Vsg
dc vgp 0 -1.2 -0.002
let ip1 = i(vdp1)
let ip2 = i(vdp2)
meas dc vgp_l050 when ip1=0.8u
meas dc vgp_l100 when ip2=0.4u
let vtp_l050_v = -vgp_l050
let vtp_l100_v = -vgp_l100
echo "vtp_l050_v = $&vtp_l050_v"
echo "vtp_l100_v = $&vtp_l100_v"
.endc
.end
