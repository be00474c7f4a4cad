# Review table

One row for each finding of the design review of the plan (Cirtri design review, R1 to R10), then the
cases of the second review of the plan (filed as an issue: three cases, read here as S1 to S3), with
the bench, row or run that covers each and its result now. "The whole run" is `make test` (signoff
run, whole, of signoff/cirtri.toml) on the first cut of every block, whose figures stand in the
README's table; the circuits are schematic netlists (nothing is drawn yet).

| finding | what covers it | result now |
|---|---|---|
| R1 vtune absolute while the triode sources sit on vdd | Benches write `Vtune vdd vtune {vt}`; one span of vt = vdd - vtune, 0.04 to 0.24 V at every corner (bench/lib/span.spice, docs/notes/vt-span.md); tune bench at every corner, failing a run where any point's output or preamplifier common mode lies over 50 mV from vcm, its passband gain under 30 dB or its fc is not found | Met at all five corners: fc 2.20 to 3.63 kHz at vt_lo, 11.6 to 18.6 kHz at vt_hi; rows tune_low and tune_high pass; every common mode within 5 mV of vcm over the span |
| R2 no headroom for the level shifters' pull-ups | vcm made in the bias block by a replica of the level shifter hung from vdd - 0.25 V made without a poly-resistor drop (cir/bias.spice); thd bench prints vsb_max_v over all 16 body-driven devices; thd08 prints it too | Row vsb met: 0.384 to 0.391 V against 0.4 V, little margin. Bodies at vdd - 0.250 V +- 5 mV at every corner (dev/bdota op bench). Under mismatch the bodies leave the +-25 mV window: largest Vsb at rest 0.325 V in 30 samples (cmrr bench), tied to the open cm_mismatch row. 0.8 Vpp reaches 0.476 V: the inner-rail mode is not built |
| R3 filter OTA noise share at 9 uA and 0.3-1.3 uS | C1 = 20 pF, C2 = 40 pF per side; 12 uA budget per bdota; sinks of 513 um^2 sized for an overdrive near 0.3 V; regulation-amplifier inputs 200 um^2; noise bench at every corner with a per-block breakdown (bench/noise_groups.py) | Row noise met: 4.30 to 5.88 uVrms (worst ff_hot). The biquad's share is over its 3.5 uVrms budget at the fast corners (4.38 ff_cold, 4.44 ff_hot) and under it elsewhere; the preamplifier's OTA share is 2.95 to 3.32 uVrms (budget 3.8). Breakdown in docs/notes/budgets-first-cut.md |
| R4 pseudo-resistors collapse at ff_hot | Series stacks of long PMOS pseudo-resistors (cir/preamp.spice); gain bench prints the high-pass corner; noise row at ff_hot; cmrr samples include the pseudo-resistors' mismatch | High-pass corner 0.115 to 0.394 Hz (at most 1 Hz) at every corner; the tt and ss_cold values are bounded by ngspice's gmin, not the devices (docs/notes/preamp-simulation-limits.md). Their noise is not simulated: the kit's junctions carry no noise in ngspice, so .noise gives 2e-5 uVrms; by hand 0.25 to 0.35 uVrms at ff_hot (budget 0.5). CMRR worst of 30 samples 85.3 dB |
| R5 model ignores the MIM corner and the OTA's output conductance | The model bench (not built) | Not built yet: cirtri:spec:model_fc and cirtri_model stand in signoff/pending (step 3) |
| R6 tuning span ignores the MIM corner | Span chosen with the corners' cap = high/low in every run; bdota gm covers 0.44 to 2.99 uS over the corners | tune_low and tune_high met at all five corners (slow corners, cap high, reach 11.6 and 13.8 kHz at vt_hi) |
| R7 CM and regulation loops cannot be opened | bdota brings out cmo/vg and ra1..3/vc1..3; preamp.spice and biquad.spice define open views (preamp_open, biquad_open); bench/stab.sp probes every break with Middlebrook's combined injection, all loops acting on n1 opened as one, at vt_lo, the 10 kHz setting and vt_hi | All four stab rows met at every corner: preamplifier 99.6 to 102 deg, its CMFB 61.5 to 74.2 deg, regulation loops 59.9 to 68.2 deg, biquad CM loops 45.9 to 48.3 deg (thin: docs/notes/biquad-n1-cm-margin.md). Schematic only: the extracted cell comes with the layout |
| R8 electrode overload forward-biases the body junctions | The overload bench (20 mV step at ss_cold and ff_hot) | Not built yet: overload_bench stands in signoff/pending (step 2) |
| R9 the 4 uVrms noise stretch does not fit 160 uW | Row noise_stretch (stretch, gates nothing) | Unmet as expected: 4.97 uVrms at tt; listed under noise_stretch in signoff/pending (signoff refuses a pending row on a stretch row, so under a key of the project's own) |
| R10 THD shares did not add up | thd bench prints the channel's THD and, from the same run, the preamplifier's own | Row thd met: -44.5 to -49.8 dB (limit -40). The preamplifier's own THD is -61.9 to -93.3 dB (ss_cold the worst, above its -55 dB share). The biquad misses its -48 dB share at tt, ss_hot, ss_cold and ff_cold (a hand split from the two figures): the body-driven devices' drain junctions set the hot corners' HD3 (docs/notes/bdota-hd3-junctions.md) |
| S1 three CMFB amplifiers on n1 fight under mismatch and can switch off the damping OTA | biquad.spice drives vg of OTAs 1, 2 and 3 from OTA 2's cmo alone; project rows peaking (cmrr.peak_db at most 1 dB) and cm_mismatch (cmrr.cm_err_mv at most 50 mV) over the CMRR row's 30 fixed-seed samples, with fc set to 10 kHz in each | Fixed for peaking: worst 0.008 dB in 30 samples; every sample tunes to 10.0 kHz. The single loop on n1 needed its cmo pole moved (biquad-n1-cm-margin). cm_mismatch missed: 60.6 mV worst sample, pending with its attempts (docs/notes/bdota-cm-mismatch.md) |
| S2 the start-up row passes if the channel settles in a wrong state | bench/startup.sp: settled means each common mode (outputs, preamplifier, n1) within 25 mV and the supply current within 5% of the operating point at the same corner and vt, to the end of the run; that operating point must itself hold every common mode within 50 mV of vcm, else the run fails | Fixed in the bench. Row startup met at every corner: 0.14 to 0.21 ms, worst of the three vt points at each (whole run) |
| S3 stability and power measured at an unstated Vtune | stab and startup run at vt_lo, the 10 kHz setting and vt_hi and report the worst; power reports the worst of vt_lo, mid-span and vt_hi | Fixed in the benches. Power 150 uW at tt, worst at vt_hi (row met, limit 160); the n1 CM margin is least at vt_hi, as the case predicted |
