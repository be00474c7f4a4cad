* preamp at one corner in one run: op, closed-loop gain and corners, OTA gain, both loops' margins.
* Xdut: the preamp as used (10 kOhm electrodes, 1 pF loads). Xol: a second copy, preamp_open, with
* its own bias pin and loads, for the loop gains (same bench conditions; the two share only vcm).
.include $ROOT/dev/preamp/common.inc
.include $ROOT/cir/preamp.spice
Vdd vdd 0 {vdd}
Vep ep 0 dc 0 ac 0.5
Ven en 0 dc 0 ac -0.5
Rsp ep inp 10k
Rsn en inn 10k
Xdut inp inn outp outn vcm ib vdd 0 preamp
* open copy
Iib2 ib2 0 1u
Clp2 outp2 0 1p
Cln2 outn2 0 1p
Rsp2 0 inp2 10k
Rsn2 0 inn2 10k
Xol inp2 inn2 outp2 outn2 vcm ib2 vdd 0 sp sn gp gn cmo cmg preamp_open
Vip gp sp dc 0 ac 0
Vin gn sn dc 0 ac 0
Vx j cmg dc 0
Vy j cmo dc 0 ac 0
Ij 0 j dc 0 ac 0
.control
set num_threads=1
op
let idd = -i(Vdd)*1e6
let iblk = (idd - 0.5)/2
echo "idd_block_ua = $&iblk"
echo "vcm_v = $&v(vcm)"
let ocm = ((v(outp)+v(outn))/2 - v(vcm))*1000
let vos = (v(outp)-v(outn))*1000
echo "ocm_err_mv = $&ocm"
echo "vout_offset_mv = $&vos"
let hr_tail = v(vdd) - v(xdut.xo.tail)
let v_fold = v(xdut.xo.fp)
let hr_top = v(vdd) - v(xdut.xo.tpp)
echo "vsd_tail_v = $&hr_tail"
echo "v_fold_v = $&v_fold"
echo "vsd_top_v = $&hr_top"
echo "v_ib_v = $&v(ib)"
* closed loop
ac dec 20 1e-4 1e7
let g = db(v(outp)-v(outn))
meas ac gain_db find g at=1e3
let g3 = gain_db - 3
meas ac fhp_hz when g=g3 rise=1
meas ac flp when g=g3 fall=1
let flpk = flp/1000
echo "gain_1k_db = $&gain_db"
echo "fhp_hz = $&fhp_hz"
echo "flp_khz = $&flpk"
* differential loop, voltage injection at sp/gp and sn/gn
alter Vep ac 0
alter Ven ac 0
alter Vip ac 0.5
alter Vin ac -0.5
ac dec 20 0.1 1e9
let t = -(v(sp)-v(sn))/(v(gp)-v(gn))
let a = (v(outp2)-v(outn2))/(v(gp)-v(gn))
let tdb = db(t)
let adb = db(a)
let tph = 180/pi*cph(t)
meas ac aol_db find adb at=1
meas ac fu_dm when tdb=0 fall=1
meas ac ph_dm find tph at=fu_dm
let pm = 180 + ph_dm
echo "aol_db = $&aol_db"
echo "fu_dm_hz = $&fu_dm"
echo "pm_dm_deg = $&pm"
* CM loop: voltage injection in Vy (T = -v(cmo)/v(cmg)), then current injection (Middlebrook)
alter Vip ac 0
alter Vin ac 0
alter Vy ac 1
ac dec 20 0.1 1e9
let tc = -v(cmo)/v(cmg)
alter Vy ac 0
alter Ij ac 1
ac dec 20 0.1 1e9
let ti = i(Vy)/i(Vx)
let tv = ac3.tc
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
* voltage injection's reading above the crossing (cmg's gate capacitance against the cmo diode)
meas ac tv_10meg_db find tcdb at=1e7
meas ac tv_100meg_db find tcdb at=1e8
meas ac tt_10meg_db find ttdb at=1e7
echo "tv_10meg_db = $&tv_10meg_db"
echo "tv_100meg_db = $&tv_100meg_db"
echo "ttrue_10meg_db = $&tt_10meg_db"
.endc
.end
