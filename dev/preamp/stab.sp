* preamp loop gains by voltage injection at the open pairs of preamp_open:
* differential: AC in series between sp/gp and sn/gn, T = -v(sp-sn)/v(gp-gn); OTA gain A = v(outp-outn)/v(gp-gn)
* common mode: AC in series between cmo and cmg, T = -v(cmo)/v(cmg); also the current-injection
* gain Ti = i(Vy)/i(Vx) and the combined T = (Tv Ti - 1)/(Tv + Ti + 2), free of the injection's loading error
.include $ROOT/dev/preamp/common.inc
.include $ROOT/cir/preamp.spice
Vdd vdd 0 {vdd}
Vep ep 0 0
Ven en 0 0
Rsp ep inp 10k
Rsn en inn 10k
Xdut inp inn outp outn vcm ib vdd 0 sp sn gp gn cmo cmg preamp_open
Vip gp sp dc 0 ac 0.5
Vin gn sn dc 0 ac -0.5
* CM break: cmg -Vx- j -Vy- cmo; voltage injection in Vy, current injection Ij into j (Middlebrook check)
Vx j cmg dc 0
Vy j cmo dc 0 ac 0
Ij 0 j dc 0 ac 0
.control
set num_threads=1
ac dec 20 0.1 1e9
let t = -(v(sp)-v(sn))/(v(gp)-v(gn))
let a = (v(outp)-v(outn))/(v(gp)-v(gn))
let tdb = db(t)
let adb = db(a)
let tph = 180/pi*cph(t)
meas ac aol_db find adb at=1
meas ac t_lf_db find tdb at=10
meas ac fu_hz when tdb=0 fall=1
meas ac ph_u find tph at=fu_hz
let pm = 180 + ph_u
echo "aol_db = $&aol_db"
echo "fu_dm_hz = $&fu_hz"
echo "pm_dm_deg = $&pm"
alter Vip ac 0
alter Vin ac 0
alter Vy ac 1
ac dec 20 0.1 1e9
let tc = -v(cmo)/v(cmg)
alter Vy ac 0
alter Ij ac 1
ac dec 20 0.1 1e9
let ti = i(Vy)/i(Vx)
let tv = ac2.tc
let tt = (tv*ti - 1)/(tv + ti + 2)
let tcdb = db(tv)
let tcph = 180/pi*cph(tv)
let ttdb = db(tt)
let ttph = 180/pi*cph(tt)
meas ac tcm_dc_db find tcdb at=1
meas ac fu_cm when tcdb=0 fall=1
meas ac phc_u find tcph at=fu_cm
let pmc = 180 + phc_u
meas ac fu_cmt when ttdb=0 fall=1
meas ac pht_u find ttph at=fu_cmt
let pmt = 180 + pht_u
echo "tcm_dc_db = $&tcm_dc_db"
echo "fu_cm_hz = $&fu_cm"
echo "pm_cm_deg = $&pmc"
echo "fu_cm_true_hz = $&fu_cmt"
echo "pm_cm_true_deg = $&pmt"
.endc
.end
