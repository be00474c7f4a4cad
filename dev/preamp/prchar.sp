* pseudo-resistor characterisation: small-signal R of one pair at zero bias
.option gmin=1e-18
Vdd vdd 0 {vdd}
Va a 0 0.9
Vb b 0 0.9
XM1 a a m m sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM2 b b m m sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
Va2 a2 0 0.9
Vb2 b2 0 0.9
XM3 a2 a2 m2 m2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM4 b2 b2 m2 m2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
Va3 a3 0 0.9
Vb3 b3 0 0.9
XM5 a3 a3 m3 m3 sky130_fd_pr__pfet_01v8 w=0.42 l=10
XM6 b3 b3 m3 m3 sky130_fd_pr__pfet_01v8 w=0.42 l=10
.control
set num_threads=1
alter Va dc 0.901
alter Va2 dc 0.901
alter Va3 dc 0.901
op
let r1 = 0.001/(-i(Va))
let r2 = 0.001/(-i(Va2))
let r3 = 0.001/(-i(Va3))
echo "r_pair_reg = $&r1"
echo "r_pair_lvt = $&r2"
echo "r_pair_reg_noj = $&r3"
alter Va dc 1.0
alter Va3 dc 1.0
op
let r1 = 0.1/(-i(Va))
let r3 = 0.1/(-i(Va3))
echo "r_pair_reg_100mv = $&r1"
echo "r_pair_reg_noj_100mv = $&r3"
.endc
.end
