* preamp input-referred noise, 10 Hz - 10 kHz, 10 kOhm electrodes (source: differential electrode voltage)
.include $ROOT/dev/preamp/common.inc
Vdd vdd 0 {vdd}
Vdif ep en dc 0 ac 1
Ven en 0 0
Rsp ep inp 10k
Rsn en inn 10k
Xdut inp inn outp outn vcm ib vdd 0 preamp
.control
set num_threads=1
noise v(outp,outn) Vdif dec 20 10 10k 1
setplot noise2
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"
print all
setplot noise1
let d10 = inoise_spectrum[0]*1e9
let d100 = inoise_spectrum[20]*1e9
let d1k = inoise_spectrum[40]*1e9
let d10k = inoise_spectrum[60]*1e9
echo "vn_10hz_nv = $&d10"
echo "vn_100hz_nv = $&d100"
echo "vn_1khz_nv = $&d1k"
echo "vn_10khz_nv = $&d10k"
.endc
.end
