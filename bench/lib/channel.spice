* The whole channel under the benches' drive and loads (bench/lib/drive.spice).
.include $ROOT/cir/cirtri.spice
.include $ROOT/bench/lib/drive.spice
xdut elp eln outp outn vtune iref vdd 0 cirtri
