tune_sc bench

.param vtsel=0 mode=0 ren0=1
.include $ROOT/dev/tune_sc/rig.spice

* Start the integration runs awake: the replica's own wake outlasts a measurement. A static clock would
* time the one-shot out, so .ic holds its ramps and latch cleared.
.ic v(xsc.ta)=0 v(xsc.tb)=0 v(xsc.q)=0 v(xsc.qb)={vdd}

* replica setting: 10 kHz vt of the corner, 15% low (vtsel = 0) or high (vtsel = 1)
Btune vdd_r vtune V = ({vdd} < 1.7 ? (temper > 30 ? 0.201 : 0.162) : ({vdd} > 1.9 ? (temper > 30 ? 0.145 : 0.117) : 0.151)) * ({vtsel} > 0.5 ? 1.15 : 0.85)

* controller: 1 MHz from 1 us; settle 8 periods and reset 2, integrate 8 with chop = 0 and 8 with chop = 1,
* strobe period with sc_clk low; mode 0 then stops the clock, mode 1 repeats with dvinv = 1.
* The integrator is held in reset while the cell settles: left open it rails and drags the replica's
* outputs, which then take longer than the 2 reset periods to recover.
Vck0 ck0 0 pulse(0 {vdd} 1u 1n 1n 0.499u 1u)
Ven scen 0 pwl(0 {vdd} 26.75u {vdd} 26.751u 0 27.75u 0 27.751u {mode*vdd})
Bclk sc_clk 0 V = v(ck0)*v(scen)/{vdd}
Vrst rst_int 0 pwl(0 {vdd} 11u {vdd} 11.001u {(1-ren0)*vdd} 28u 0 28.001u {mode*vdd} 30u {mode*vdd} 30.001u 0)
Vchp chop 0 pwl(0 0 19u 0 19.001u {vdd} 28u {vdd} 28.001u {(1-mode)*vdd} 38u {(1-mode)*vdd} 38.001u {vdd})
* park stays low: this bench keeps the chop swap's own transient in the integration (the autotune bench
* runs tunectl's parked swap)
Vpk park 0 0
Vdvi dvinv 0 pwl(0 0 28u 0 28.001u {mode*vdd})
Vren rep_en 0 pwl(0 {ren0*vdd} 0.5u {ren0*vdd} 0.501u {vdd})

.control
set num_threads=1
save v(vdd) v(rep_en) v(intp) v(intn) v(rinp) v(rinn) v(xsc.csp) v(xsc.csn) v(xsc.vgp) v(xsc.vgn) v(vcm) v(sc_clk) v(rep_on) v(vdd_r) v(vtune) v(xrep.d1) v(xrep.bp) v(xrep.bn) i(vsc) i(vrp)

* sleep and wake: asleep operating point, rep_en rising at 0.5 us
alterparam ren0=0
reset
tran 10n 32u
let vsbp = v(vdd_r) - v(xrep.bp)
let vsbn = v(vdd_r) - v(xrep.bn)
meas tran vsbp_sleep max vsbp from=0 to=0.5u
meas tran vsbn_sleep max vsbn from=0 to=0.5u
meas tran vsbp_wake max vsbp from=0.5u to=32u
meas tran vsbn_wake max vsbn from=0.5u to=32u
let vsb_sleep = vsbp_sleep
if vsbn_sleep > vsb_sleep
  let vsb_sleep = vsbn_sleep
end
let vsb_wake = vsbp_wake
if vsbn_wake > vsb_wake
  let vsb_wake = vsbn_wake
end
meas tran isc_sleep avg i(vsc) from=0.1u to=0.5u
meas tran irep_sleep avg i(vrp) from=0.1u to=0.5u
let x = isc_sleep*1e9
echo "sc_isc_sleep_na = $&x"
let x = irep_sleep*1e9
echo "sc_irep_sleep_na = $&x"
echo "sc_rep_vsb_sleep_v = $&vsb_sleep"
echo "sc_rep_vsb_wake_v = $&vsb_wake"
let vh = 0.5*v(vdd)[0]
let vrel = v(vdd)[0] - 0.3
meas tran ready trig v(rep_en) val=$&vh rise=1 targ v(rinp) val=$&vrel fall=1
let x = ready*1e6
echo "sc_ready_us = $&x"

* low vt: one integration, then the clock stops with rep_en high
alterparam ren0=1
alterparam vtsel=0
alterparam mode=0
reset
tran 10n 60u
let vh = 0.5*v(vdd)[0]
let vd = v(intp) - v(intn)
let vgcm = (v(xsc.vgp) + v(xsc.vgn))/2 - v(vcm)
let vtr = v(vdd_r) - v(vtune)
let vsd1 = v(vdd_r) - v(xrep.d1) - vtr
meas tran vt_lo find vtr at=26u
meas tran int_lo find vd at=27u
meas tran vg_cm find vgcm at=27u
meas tran rep_vsd find vsd1 at=26u
meas tran isc_awake avg i(vsc) from=11u to=27u
meas tran irep_awake avg i(vrp) from=11u to=27u
meas tran oneshot trig v(sc_clk) val=$&vh fall=last targ v(rep_on) val=$&vh fall=1
echo "sc_vt_lo_v = $&vt_lo"
let x = int_lo*1000
echo "sc_int_lo_mv = $&x"
let lo_neg = int_lo lt 0
set sign_lo = "$&lo_neg"
let x = oneshot*1e6
echo "sc_oneshot_us = $&x"
let x = isc_awake*1e6
echo "sc_isc_awake_ua = $&x"
let x = irep_awake*1e6
echo "sc_irep_awake_ua = $&x"
let x = vg_cm*1000
echo "sc_vg_cm_mv = $&x"
let x = rep_vsd*1000
echo "sc_rep_vsd_err_mv = $&x"

* high vt: dvinv = 0, then dvinv = 1
alterparam vtsel=1
alterparam mode=1
reset
tran 10n 46.1u
let vd = v(intp) - v(intn)
let vtr = v(vdd_r) - v(vtune)
meas tran vt_hi find vtr at=26u
meas tran int_hi find vd at=27u
meas tran int_hi_inv find vd at=46u
echo "sc_vt_hi_v = $&vt_hi"
let x = int_hi*1000
echo "sc_int_hi_mv = $&x"
let x = int_hi_inv*1000
echo "sc_int_hi_inv_mv = $&x"
* the integrator's sign follows gm - Cs fclk and turns with dvinv
let sc_sign = $sign_lo*(int_hi gt 0)*(int_hi_inv lt 0)
echo "sc_sign_ok = $&sc_sign"
let dvr = v(rinp) - v(rinn)
let dvc = v(xsc.csp) - v(xsc.csn)
* mean dv at the replica over whole periods of the dvinv = 1 integration, sign-corrected for the
* input chopper and dvinv
meas tran dv_chop0 avg dvr from=30u to=38u
meas tran dv_chop1 avg dvr from=38u to=46u
* Cs's dv at the end of each phase 1, and its charge per period over Cs
let k = 0
let held = 0
let packet = 0
while k < 16
  let t1 = 30.5e-6 + k*1e-6
  let t2 = 31e-6 + k*1e-6
  meas tran h1 find dvc at=$&t1
  meas tran h2 find dvc at=$&t2
  let held = held + h1
  let packet = packet + h1 - h2
  let k = k + 1
end
let dv_mean = -500*(dv_chop0 - dv_chop1)
let dv_cs = -1000*held/16
let dv_q = -1000*packet/16
let dv_err = 100*(dv_mean - dv_cs)/dv_cs
let vg_err = 100*(dv_q - dv_cs)/dv_cs
echo "sc_dv_mean_mv = $&dv_mean"
echo "sc_dv_cs_mv = $&dv_cs"
echo "sc_dv_q_mv = $&dv_q"
echo "sc_dv_err_signed_pct = $&dv_err"
let dv_err_abs = abs(dv_err)
echo "sc_dv_err_pct = $&dv_err_abs"
echo "sc_vg_err_pct = $&vg_err"
.endc
.end
