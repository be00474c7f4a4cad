# dev/biquad: design benches of the bias block and the biquad

Run from the project's root, e.g. `signoff sim dev/biquad/biquad.toml bias_op --corner tt`.

| bench | what it shows |
|---|---|
| charoff | built-in offset of regular/low-Vt NMOS pairs with inputs near vdd (sizing of the vdd - 0.25 V source) |
| bias_op | every ib current with its pin at 0.9 V and at vdd - 1.0 V, vcm, vdd - vb, supply current |
| bias_startup | 10 us supply ramp with iref present, PMOS diodes on the ib pins; settling of vcm and of the supply current |
| biquad_ac | bias + biquad, vt bisected to fc = 10 kHz: gain at 1 kHz, fc, peaking, out and n1 CM against vcm, each OTA's bodies and drains, supply current |
| thd_cm | the biquad alone at 0.5 Vpp differential out, 1 kHz, ideal drive, vt 0.152 V: harmonics of out and n1 and of the outputs' common mode (the model's THD record, model/README.md) |
| thd_exp | the biquad of cir/biquad.spice wired at the top level (dev/biquad/thd_exp.spice) as thd_cm, also the CM of n1 and of the triode gates at 2f (note model-thd-gap) |
| thd_exp_clean | thd_exp with every OTA's inputs fed only their net's differential voltage, common mode at vcm |
| thd_exp_hold | thd_exp with the triode gates held at their operating point (CM loops at DC only) |
| ota_cm | one bdota alone at DC, vt 0.152 V: the output CM its CMFB settles at against the outputs' difference (kq), gm against the inputs' CM (kc) |
