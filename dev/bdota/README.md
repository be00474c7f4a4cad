# dev/bdota: design benches of the body-driven triode OTA (cir/bdota.spice)

Run from the project root, e.g. `signoff sim dev/bdota/bdota.toml op --corner tt --schematic`.
Every bench sets vcm per corner (0.90 tt, 0.70 ss_hot, 0.60 ss_cold, 1.12 ff_cold, 1.22 ff_hot, the
values of the cir/ contract) with a dev-only B source, draws 1.0 uA out of ib, and joins the loop-break
pairs with 0 V sources unless it measures a loop.

| bench | what it prints |
|---|---|
| op | op at vt = 0.15 V, outputs free (DM held by a 1e9 H inductor): supply and branch currents, body and Vsd errors, output CM error; CM gain at 10 Hz; output CM and supply over vt = 0.04..0.24 V |
| gm | gm (I_outp = gm vd/2, outputs held at vcm) at vt = 0.04..0.30 V |
| loops | loop gain, unity-gain frequency and phase margin at each break pair (0 cmo/vg, 1..3 raK/vcK), 20 pF per output |
| hd3x | experiment: the former hd3 bench (now bench/model/bdota.sp's transfer curve) on exp_nojunction.spice, a copy of an earlier netlist with the drain junctions of the body-driven devices removed (note "bdota: HD3 at 70 C set by forward-biased junctions") |

small.sp and hd3.sp became the model bench's characterisation deck bench/model/bdota.sp (the OTA's
two-port and its transfer curve, with the bias block instead of the B-source vcm).
