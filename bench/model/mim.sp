model mim: one unit of the biquad's C1 array and one of its C2 array, at the corner
* A deck of the model bench (bench/model/model_bench.py puts the corner's models in front of it).
* Adapted from the design bench dev/preamp capmm.sp. The units are those of cir/biquad.spice's header:
* C1 is 11 of sky130_fd_pr__cap_mim_m3_1 w=30 l=30 per side, C2 21 of w=30 l=29.86, top plate on the
* signal, bottom plate on vss. Prints mim_c1_f and mim_c2_f, each unit's capacitance from its
* current at 10 kHz.
XC1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 1
.control
let mim_v = 0
ac lin 1 10k 10k
let mim_v = -imag(i(Vc1))/(2*pi*1e4)
echo "mim_c1_f = $&mim_v"
let mim_v = -imag(i(Vc2))/(2*pi*1e4)
echo "mim_c2_f = $&mim_v"
.endc
.end
