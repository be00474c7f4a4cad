tune_sc debug
.param vt=0.174 dvi=0 per=1u ch0=0
.include $ROOT/dev/tune_sc/rig.spice
Vtune vdd_r vtune {vt}
.ic v(xsc.ta)=0 v(xsc.tb)=0 v(xsc.q)=0 v(xsc.qb)={vdd}
Vren rep_en 0 {vdd}
Vclk sc_clk 0 pulse(0 {vdd} 1u 1n 1n {per/2-1n} {per})
Vrst rst_int 0 pwl(0 {vdd} {1u+8*per} {vdd} {1u+8*per+1n} 0)
Vchp chop 0 {ch0*vdd}
Vdvi dvinv 0 {dvi*vdd}
.control
set num_threads=1
save v(intp) v(intn) v(xsc.vgp) v(xsc.vgn) v(routp) v(routn) v(xsc.vcmc) v(xsc.it) v(vg) v(rinp) v(rinn) v(xrep.d1) v(xrep.d2) v(vc1) v(xsc.csp) v(xsc.csn) v(xsc.sp) v(xsc.sn) v(xsc.ta) v(xsc.tb) v(rep_on) v(xsc.ph1) v(xsc.ph2)
tran 10n 14u
wrdata dbg1.txt v(intp) v(intn) v(xsc.vgp) v(xsc.vgn) v(routp) v(routn) v(xsc.vcmc) v(xsc.it) v(vg) v(rinp) v(rinn) v(xrep.d1) v(xrep.d2) v(vc1) v(xsc.csp) v(xsc.csn) v(xsc.sp) v(xsc.sn) v(xsc.ta) v(xsc.tb) v(rep_on) v(xsc.ph1) v(xsc.ph2)
.endc
.end
