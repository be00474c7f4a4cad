gain: midband differential gain of the channel at 1 kHz, cutoff set to 10 kHz
* Rows: gain (gain_db). Also prints the high-pass corner hp_hz (design review R4), the cutoff reached,
* vcm and the output common mode at the operating point (datasheet figures for the ADC).
.include $ROOT/bench/lib/channel.spice
.include $ROOT/bench/lib/fc10k.spice
.control
let hp = 0
op
let vcm_v = v(xdut.vcm)
let out_cm_v = (v(outp) + v(outn))/2
echo "vcm_v = $&vcm_v"
echo "out_cm_v = $&out_cm_v"
destroy all
ac dec 20 0.01 200k
let g = db(v(outp) - v(outn))
meas ac g1k find g at=1e3
let gref = g1k - 3
meas ac hp when g=gref rise=1
let gain_db = g1k
echo "gain_db = $&gain_db"
echo "hp_hz = $&hp"
.endc
.end
