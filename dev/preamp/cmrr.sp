* preamp CMRR at 50 Hz: differential gain over common-mode-to-differential gain (run with --samples)
.include $ROOT/dev/preamp/common.inc
Vdd vdd 0 {vdd}
Vep ep 0 dc 0 ac 0.5
Ven en 0 dc 0 ac -0.5
Rsp ep inp 10k
Rsn en inn 10k
Xdut inp inn outp outn vcm ib vdd 0 preamp
.control
set num_threads=1
ac lin 1 50 50
let adm = mag(v(outp)-v(outn))
let ad = adm
alter Ven ac 0.5
ac lin 1 50 50
let acm = mag(v(outp)-v(outn))
let ac0 = acm
let cmrr = 20*log10(ac1.ad/ac0)
echo "cmrr_pre_db = $&cmrr"
op
let vos = (v(outp)-v(outn))*1000
let ocm = ((v(outp)+v(outn))/2 - v(vcm))*1000
echo "vout_offset_mv = $&vos"
echo "ocm_err_mv = $&ocm"
.endc
.end
