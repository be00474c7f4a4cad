bias_startup: bias block from a 10 us supply ramp with iref present; ib pins loaded by PMOS diodes
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref vdd iref 1u
* stand-ins for the fed blocks' ib diodes (bench only)
Xdpre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
Xdf1 ib_f1 ib_f1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
Xdf2 ib_f2 ib_f2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
Xdf3 ib_f3 ib_f3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
Xdf4 ib_f4 ib_f4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
* a gate load on vcm standing for the fed blocks (bench only)
Cl vcm 0 2p
Xdut iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd 0 bias
.control
set num_threads=1
save v(vcm) v(xdut.xo.vb) v(vdd) i(Vdd) v(ib_f1) v(xdut.o1)
tran 0.05u 400u 0 0.2u
let vcmf = v(vcm)[length(v(vcm))-1]
let vbf = v(vdd)[length(v(vdd))-1] - v(xdut.xo.vb)[length(v(vdd))-1]
let iddf = -i(Vdd)[length(v(vdd))-1]*1e6
echo "vcm_final = $&vcmf"
echo "vb_below_vdd_final = $&vbf"
echo "idd_final_ua = $&iddf"
* settle: last time vcm is outside +-1 mV of its final value, and the supply current outside +-1%
let evcm = abs(v(vcm) - vcmf)
let eidd = abs(-i(Vdd)*1e6 - iddf)
meas tran t_vcm when evcm=1m fall=last
meas tran t_idd when eidd=0.08 fall=last
let tvcm_us = t_vcm*1e6
let tidd_us = t_idd*1e6
echo "settle_vcm_us = $&tvcm_us"
echo "settle_idd_us = $&tidd_us"
let vmax = vecmax(v(vcm))
echo "vcm_max = $&vmax"
wrdata startup.txt v(vcm) v(xdut.xo.vb) v(vdd)
.endc
.end
