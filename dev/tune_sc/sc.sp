tune_sc sc bench: integrator output at the strobe against vt (sign change where gm = Cs fclk), dvinv, W3, power
* Superseded by bench/tune_sc.sp: the replica is not awake within these 12 periods (note tune-sc-replica-wake).
* Method: rep_en rises at 0.5 us; sc_clk runs at fclk from 1 us; rst_int is high for the first 12 periods
* (wake and settle: vcm copy, dv pair, replica), then low for 8 periods with chop = 0 and 8 with chop = 1;
* v(intp) - v(intn) is read 2 ns before the sc_clk rising edge that ends the last phase 2 (the strobe).
* Each vt point is one transient (alterparam + reset); then the same with dvinv = 1.
* W3: the mean of the dv that reaches the replica over the last period, sign-corrected (v(sp) - v(sn)),
* beside the dv that Cs holds at the end of the last phase 1 (v(csp) - v(csn), bottom plates common).
* Supply currents awake: tune_sc and the replica, averaged over the last period.
.param vt=0.165 dvi=0 per=1u
.include $ROOT/dev/tune_sc/rig.spice
Vtune vdd_r vtune {vt}
Vren rep_en 0 pwl(0 0 0.5u 0 0.501u {vdd})
Vclk sc_clk 0 pulse(0 {vdd} 1u 1n 1n {per/2-1n} {per})
Vrst rst_int 0 pwl(0 {vdd} {1u+12*per} {vdd} {1u+12*per+1n} 0)
Vchp chop 0 pwl(0 0 {1u+20*per} 0 {1u+20*per+1n} {vdd})
Vdvi dvinv 0 {dvi*vdd}
.control
set num_threads=1
save v(intp) v(intn) v(xsc.sp) v(xsc.sn) v(xsc.csp) v(xsc.csn) v(xsc.ph1) v(xsc.ph2) v(rep_on) i(vsc) i(vrp) v(xsc.vgp) v(xsc.vgn) v(xsc.vcmc) v(vcm)
tran 5n 29.01u
let vd = v(intp)-v(intn)
let dvs = v(xsc.sp)-v(xsc.sn)
let dvc = v(xsc.csp)-v(xsc.csn)
let cmi = (v(intp)+v(intn))/2 - v(vcm)
let vgd = v(xsc.vgp)-v(xsc.vgn)
let vcme = v(xsc.vcmc)-v(vcm)
meas tran vint find vd at=28.998u
meas tran vint_rel find vd at=13.2u
meas tran dvm avg dvs from=27.999u to=28.999u
meas tran dvcs find dvc when v(xsc.ph1)=0.9 fall=last
meas tran isc avg i(vsc) from=28u to=29u
meas tran irp avg i(vrp) from=28u to=29u
meas tran cmint find cmi at=28.998u
meas tran vcmcerr find vcme at=28.998u
wrdata tr.txt vd dvs dvc cmi vgd vcme v(xsc.vgp) v(xsc.vgn) v(xsc.sp) v(xsc.sn) v(rep_on) v(xsc.ph1) v(xsc.ph2) v(xsc.vcmc)
.endc
.end
