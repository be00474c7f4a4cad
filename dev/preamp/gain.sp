* preamp closed-loop gain at 1 kHz, high-pass and low-pass -3 dB corners (10 kOhm electrodes, 1 pF loads)
.include $ROOT/dev/preamp/common.inc
Vdd vdd 0 {vdd}
Vep ep 0 dc 0 ac 0.5
Ven en 0 dc 0 ac -0.5
Rsp ep inp 10k
Rsn en inn 10k
Xdut inp inn outp outn vcm ib vdd 0 preamp
.control
set num_threads=1
ac dec 20 1e-4 1e7
let g = db(v(outp)-v(outn))
meas ac gain_db find g at=1e3
let g3 = gain_db - 3
meas ac fhp_hz when g=g3 rise=1
meas ac flp_khz when g=g3 fall=1
let flpk = flp_khz/1000
echo "gain_db = $&gain_db"
echo "fhp_hz = $&fhp_hz"
echo "flp_k = $&flpk"
.endc
.end
