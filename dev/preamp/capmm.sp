* check: do two identical MIM instances get separate mismatch draws? (dev only)
Vdd vdd 0 {vdd}
Va a 0 dc 0 ac 1
XC1 a 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Vb b 0 0
XC3 a c sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
Vc c 0 0
.control
set num_threads=1
ac lin 1 1k 1k
let c1 = mag(i(Va))/(2*pi*1000) - mag(i(Vb))/(2*pi*1000) - mag(i(Vc))/(2*pi*1000)
let c2 = mag(i(Vb))/(2*pi*1000)
let c3 = mag(i(Vc))/(2*pi*1000)
let r = (c1/c2 - 1)*1e6
echo "c1_ff = $&c1"
echo "c2_ff = $&c2"
echo "c3_pf = $&c3"
echo "c1_c2_ppm = $&r"
.endc
.end
