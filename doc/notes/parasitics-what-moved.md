# What the parasitics moved: junctions, wire loads, then the extracted OTA

Design review V1: 126 of 149 MOS had no junctions and no net carried a wire load. Three steps, each
run on the same benches (design review V2 names the thin rows).

**1. Junctions on every MOS and estimated wire loads (commit 91c022f, rule in cir/README.md).** At tt
(`make sim`, every bench at typical, against the whole run at 678b889): gain 39.83 to 39.90 dB, noise
4.97 to 4.95 uVrms, THD -46.0 dB and vsb 0.387 V unmoved, power 150 uW unmoved, pm_preamp 100.9 to
100.4 deg, pm_preamp_cm 68.4 to 67.2, pm_reg 63.9 to 62.9, pm_ota_cm 47.4 to 47.1, start-up 0.18 to
0.17 ms, high-pass corner 0.133 to 0.129 Hz. At the thin rows' corners (`signoff sim`, note
bdota-triode-overdrive): pm_ota_cm 45.9 to 45.6 deg at ff_cold, noise 5.88 to 5.84 uVrms at ff_hot, vsb
0.391 V at ss_hot unmoved. Little moved: the big devices' own capacitance already dominated, and the
wire loads sit on nodes of low impedance or next to picofarads of MIM.

**2. The extracted OTA in all four positions (first layout, schematic margins of step 1).** At tt
(`make sim` with bdota's layout key): pm_ota_cm 47.1 to 41.8 deg (row missed), pm_reg 62.9 to 58.5 deg,
THD -46.0 to -43.8 dB, vsb 0.387 to 0.391 V, noise 4.95 to 5.02 uVrms. Two causes, each with a note and
a fix in the layout: dummies at vdd inside a body well (bdota-layout-dummies: THD back to -46.2 dB),
and the CMFB chain split between the top and bottom rows, 127 fF on n28 and 125 fF on cmo
(bdota-layout-cm-wiring: 41.8 to 47.1 deg at tt). The regulation loops lose about 5 deg to the
cascodes' own wells on d1, d2 and d3 and the wiring of the amplifiers' nets.

**3. Margins won on the circuit (notes bdota-triode-overdrive, preamp-cm-sense-nonlinearity,
bdota-cm-mismatch, thd-vsb-mismatch, bdota-reg-loop-extracted), the layout following each change.** The
whole run on the extracted OTA (`make test`, both configurations, at the commit the README's table
names) against the first cut's whole run at 678b889 (schematic, no parasitics): pm_ota_cm 45.9 to 51.3
deg (worst, ss_hot), vsb 0.391 to 0.383 V (worst, now ff_hot), noise 5.88 to 4.91 uVrms (ff_hot), THD
worst -44.5 to -46.7 dB (ss_cold), power 150 to 139 uW, pm_reg 59.9 to 64.6 deg (ff_cold), pm_bias
80.3 deg (new row), cm_mismatch 60.6 to 24.6 mV (met), untrimmed offset 71 to 32 mV. On the way the
regulation loops fell to 46.4 deg on the extracted OTA when the offset fix loaded their folds; two
compensation squares per amplifier brought them back (bdota-reg-loop-extracted).
