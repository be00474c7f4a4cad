model channel: the channel's 10 kHz setting, its .noise there and its .ac at vt_lo, vt10 and vt_hi
* A deck of the model bench (bench/model/model_bench.py, which puts the corner's models and cells in
* front of it and reads what it writes). The whole channel under the benches' drive and loads, as every
* channel bench has it; the cutoff is set to 10 kHz by the bisection (bench/lib/fc10k.spice), which
* leaves the circuit at vt10. Writes, in the run folder:
*   ch_noise   the input-referred density (V/rtHz) against frequency, 10 Hz to 10 kHz, at vt10, with
*              the differential electrode voltage as the input (as the noise bench);
*   ch_ac_1..3 v(outp) - v(outn) (real, imaginary) against frequency, 1 kHz to 200 kHz, 100 points a
*              decade, at vt_lo, vt10 and vt_hi;
* and prints model_vt10_v. The default sparse solver is kept (KLU breaks .noise).
.include $ROOT/bench/lib/channel.spice
.include $ROOT/bench/lib/fc10k.spice
.control
echo "model_vt10_v = $&vt10"
noise v(outp,outn) Vdp dec 20 10 10k
setplot noise1
wrdata ch_noise inoise_spectrum
destroy all
alterparam vt = $&vt_lo
reset
ac dec 100 1k 200k
wrdata ch_ac_1 v(outp) - v(outn)
destroy all
alterparam vt = $&vt10
reset
ac dec 100 1k 200k
wrdata ch_ac_2 v(outp) - v(outn)
destroy all
alterparam vt = $&vt_hi
reset
ac dec 100 1k 200k
wrdata ch_ac_3 v(outp) - v(outn)
destroy all
.endc
.end
