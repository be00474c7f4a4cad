* Cirtri: the biopotential acquisition channel, top level (Cirtri architecture, Block diagram).
* Electrodes elp/eln in; preamp (40 dB) -> biquad (second-order Gm-C low-pass, 0 dB) -> outp/outn.
* vtune is referenced to vdd by the benches (Vtune vdd vtune {vt}: Vsd of the triode pairs = vt).
* iref: 1.0 uA into the bias block from a source tied to vdd.
.include bias.spice
.include preamp.spice
.include bdota.spice
.include biquad.spice

.subckt cirtri elp eln outp outn vtune iref vdd vss
xbias iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd vss bias
xpre  elp eln pa_p pa_n vcm ib_pre vdd vss preamp
xbq   pa_p pa_n outp outn vtune vcm ib_f1 ib_f2 ib_f3 ib_f4 vdd vss biquad
.ends cirtri
