noise: input-referred noise of the channel, 10 Hz to 10 kHz, cutoff set to 10 kHz
* Rows: noise, noise_stretch (vn_uvrms). The input is the differential electrode voltage: Vdp alone
* moves ep by its value (en held), so inoise_total is referred to the differential input (its
* common-mode half is rejected by the channel). The two 10 kOhm electrode resistors are in place and
* counted. The default sparse solver is kept (KLU breaks .noise). bench/noise_groups.py, run after
* each run, prints each block's share.
.include $ROOT/bench/lib/channel.spice
.include $ROOT/bench/lib/fc10k.spice
.control
noise v(outp,outn) Vdp dec 40 10 10k 1
* the input-referred density, for the datasheet's plot (tools/plots.py); no bench reads it
setplot noise1
set wr_singlescale
wrdata noise_density.txt inoise_spectrum
setplot noise2
let vn_uvrms = inoise_total*1e6
let vno_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
echo "vn_out_uvrms = $&vno_uvrms"
* per-device shares for the post script (bench/noise_groups.py), which groups them by block
print all
.endc
.end
