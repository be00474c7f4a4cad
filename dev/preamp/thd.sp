* preamp THD at 0.5 Vpp differential output, 1 kHz (10 kOhm electrodes, 1 pF loads), from the op
.include $ROOT/dev/preamp/common.inc
.param va = 1.28m
Vdd vdd 0 {vdd}
Vep ep 0 dc 0 sin(0 {va} 1k)
Ven en 0 dc 0 sin(0 {-va} 1k)
Rsp ep inp 10k
Rsn en inn 10k
Xdut inp inn outp outn vcm ib vdd 0 preamp
.control
set num_threads=1
set nfreqs=7
tran 0.5u 4m 0 0.5u
let vd = v(outp) - v(outn)
meas tran vpp_max max vd from=3m to=4m
meas tran vpp_min min vd from=3m to=4m
let vpp = vpp_max - vpp_min
echo "vout_pp_v = $&vpp"
fourier 1k vd
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran ocm_max max ocm from=3m to=4m
meas tran ocm_min min ocm from=3m to=4m
let ocmr = (ocm_max - ocm_min)*1000
echo "ocm_ripple_mv = $&ocmr"
.endc
.end
