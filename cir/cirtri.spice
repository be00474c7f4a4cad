* Cirtri: the biopotential acquisition channel, top level (Cirtri architecture, Block diagram).
* Electrodes elp/eln in; preamp (40 dB) -> biquad (second-order Gm-C low-pass, 0 dB) -> outp/outn.
* vtune is referenced to vdd by the benches (Vtune vdd vtune {vt}: Vsd of the triode pairs = vt).
* iref: 1.0 uA into the bias block from a source tied to vdd.
.include bias.spice
.include preamp.spice
.include bdota.spice
.include biquad.spice

* The top's wiring between blocks, as estimated wire loads (cir/README.md, wire loads: 0.1 fF/um of
* route): vcm runs to the preamplifier and the four filter OTAs (1000 um); each ib_* from the bias
* block to its block (500 um); pa_p/pa_n from the preamplifier to OTA 1 (300 um). The stab bench,
* which builds the channel from its blocks' open views, instantiates the same loads.
.subckt cirtri_wires vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 pa_p pa_n vss
Cw_vcm vcm vss 100f
Cw_ib_pre ib_pre vss 50f
Cw_ib_f1 ib_f1 vss 50f
Cw_ib_f2 ib_f2 vss 50f
Cw_ib_f3 ib_f3 vss 50f
Cw_ib_f4 ib_f4 vss 50f
Cw_pa_p pa_p vss 30f
Cw_pa_n pa_n vss 30f
.ends cirtri_wires

.subckt cirtri elp eln outp outn vtune iref vdd vss
xbias iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd vss bias
xpre  elp eln pa_p pa_n vcm ib_pre vdd vss preamp
xbq   pa_p pa_n outp outn vtune vcm ib_f1 ib_f2 ib_f3 ib_f4 vdd vss biquad
xw    vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 pa_p pa_n vss cirtri_wires
.ends cirtri
