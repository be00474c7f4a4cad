bias_ac: loop gain of the vb/vcm loop (broken at the follower's gate) and the output impedance of vcm
* The bias block alone on ideal ib pins and a 2 pF stand-in load; the loop's margin in place is the stab
* bench's (bench/stab.sp, row pm_bias). The break is bias_open's o1/gf (a gate: voltage injection is exact).
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Vpre ib_pre 0 0.9
Vf1 ib_f1 0 0.9
Vf2 ib_f2 0 0.9
Vf3 ib_f3 0 0.9
Vf4 ib_f4 0 0.9
* gate load on vcm standing for the fed blocks (bench only)
Cl vcm 0 2p
Vinj o1b o1n dc 0 ac 1
Xdut iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd 0 o1n o1b bias_open
* second copy, loop closed, for the vcm output impedance (1 A ac into vcm)
Vpre2 ib_pre2 0 0.9
Vf12 ib_f12 0 0.9
Vf22 ib_f22 0 0.9
Vf32 ib_f32 0 0.9
Vf42 ib_f42 0 0.9
Iref2 vdd iref2 1u
Cl2 vcm2 0 2p
Iz 0 vcm2 dc 0 ac 1
Xz iref2 ib_pre2 ib_f12 ib_f22 ib_f32 ib_f42 vcm2 vdd 0 bias
.control
set num_threads=1
ac dec 20 1 100meg
let tl = -v(o1n)/v(o1b)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac loop_dc_db find tdb at=1
meas ac ugf when tdb=0
meas ac ph_at_ugf find tph when tdb=0
let pm = 180 + ph_at_ugf
let ugf_khz = ugf/1e3
echo "loop_dc_db = $&loop_dc_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm"
let zm = mag(v(vcm2))
meas ac z50 find zm at=50
meas ac zmax max zm
let z50k = z50/1e3
let zmaxk = zmax/1e3
echo "zvcm_50hz_kohm = $&z50k"
echo "zvcm_max_kohm = $&zmaxk"
.endc
.end
