biquad_cm: loop gains of the biquad's two common-mode loops (n1: cmo_2 -> vg_1,2,3; out: cmo_4 -> vg_4)
* broken at the triode gates (gates: voltage injection is exact); vt = 0.15 V (fc near 10 kHz at tt
* by biquad_ac). Every regulation pair is joined as in biquad.
.include $ROOT/cir/biquad.spice
.param vt = 0.15
Vdd vdd 0 {vdd}
Vddf vddf 0 {vdd}
Iref vdd iref 1u
Vpre ib_pre 0 0.9
Xbias iref ib_pre ib1 ib2 ib3 ib4 vcm vdd 0 bias
Vtune vddf vtune {vt}
Ecm incm 0 vcm 0 1
Vip inp incm 0
Vin inn incm 0
Xq inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 vddf 0
+ cmo1u vgn1 r11 r11 r21 r21 r31 r31
+ cmo2 vgn1 r12 r12 r22 r22 r32 r32
+ cmo3u vgn1 r13 r13 r23 r23 r33 r33
+ cmo4 vgo r14 r14 r24 r24 r34 r34
+ biquad_open
Vi1 vgn1 cmo2 dc 0 ac 1
Vi2 vgo cmo4 dc 0 ac 0
Clp outp 0 2p
Cln outn 0 2p
.control
set num_threads=1
op
let vgv = v(vgn1)
echo "vg_n1 = $&vgv"
ac dec 20 10 100meg
let t1 = -v(cmo2)/v(vgn1)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac n1_dc_db find t1db at=10
meas ac n1_ugf when t1db=0
meas ac n1_ph find t1ph when t1db=0
let pm_n1 = 180 + n1_ph
let ugf1 = n1_ugf/1e3
echo "cm_n1_loop_dc_db = $&n1_dc_db"
echo "cm_n1_ugf_khz = $&ugf1"
echo "pm_cm_n1_deg = $&pm_n1"
alter Vi1 ac = 0
alter Vi2 ac = 1
ac dec 20 10 100meg
let t2 = -v(cmo4)/v(vgo)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac out_dc_db find t2db at=10
meas ac out_ugf when t2db=0
meas ac out_ph find t2ph when t2db=0
let pm_out = 180 + out_ph
let ugf2 = out_ugf/1e3
echo "cm_out_loop_dc_db = $&out_dc_db"
echo "cm_out_ugf_khz = $&ugf2"
echo "pm_cm_out_deg = $&pm_out"
.endc
.end
