Cirtri design review table
==========================

One row for each finding of the design reviews: the review of the plan (Cirtri design review, R1 to
R10), the second review of the plan (filed as an issue: three cases, S1 to S3) and the review of the
first cut (Cirtri design review, "Review of the first cut", V1 to V7) the review of the drawn OTA
(Cirtri design review, "Review of the drawn OTA", L1) and the review of the auto-mode plan (Cirtri design
review, "Review of the auto-mode plan", W1 to W8, auto mode brought up at tt so far) and the review of the
documents (filed as an issue: D1). Each row gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it with its result now.

Severity: **high**, a row of the specification fails or the channel does not work in that case;
**medium**, a row passes by less than known effects take, or holds only on a nominal circuit;
**low**, a figure is mis-stated or a record is missing, with no row at stake.

"The whole run" is ``make test`` (``signoff run``, whole, of signoff/cirtri.toml and
signoff/bdota.toml) at the commit that the README's results table names; its figures stand in that
table. Where a run is named otherwise, it is a ``signoff sim`` of one bench.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it, and its result
   * - R1
     - vtune absolute while the triode sources sit on vdd: at 1.62 V the top of an absolute span
       drives the drain above the source, the filter dies and fc reads near zero
     - high
     - The pin is referenced to vdd (``Vtune vdd vtune {vt}``); one span of vt = vdd - vtune at every
       corner, locked by the lead as the corner parameters vt_lo = 0.04 V and vt_hi = 0.24 V
       (doc/notes/vt-span.md)
     - tune bench at every corner, which fails a run where any point's output or preamplifier common
       mode lies over 50 mV from vcm, its passband gain is under 30 dB or its fc is not found:
       met at all five corners: fc 2.21 to 3.61 kHz at the low end, 11.5 to 17.9 kHz at the high end; every common mode within 2.1 mV of vcm over the span (whole run)
   * - R2
     - No headroom for the level shifters' pull-ups: a body at vdd - 0.20 V swinging 125 mV leaves the
       pull-up 75 mV
     - high
     - vcm made in the bias block by a replica of the level shifter hung from vdd - 0.25 V, made without
       a poly-resistor drop (cir/bias.spice); the 0.8 Vpp stretch needs the inner-rail mode, not built
     - Rows vsb (thd bench, every corner) and the project rows thd_mismatch and vsb_mismatch (30
       fixed-seed samples, tt); the thd bench prints vsb_min_v, the pull-ups' least headroom: row vsb met, 0.377 to 0.383 V (whole run; 0.391 V in the first cut); vsb_min_v at least 0.111 V at the five corners. thd_mismatch met (-43.1 dB worst of 30); vsb_mismatch missed, 0.4073 V worst (3 of 30 samples over), pending after three recorded attempts (doc/notes/thd-vsb-mismatch.md)
   * - R3
     - Each filter OTA's noise share cannot be met at 9 uA and 0.3-1.3 uS
     - high
     - C1 = 20 pF, C2 = 40 pF per side; 12 uA budget per bdota; sinks of 513 um^2 at an overdrive near
       0.3 V; regulation-amplifier inputs of 200 um^2
     - Row noise at every corner, with the per-block breakdown of bench/noise_groups.py: row noise met: 3.94 to 4.91 uVrms, worst ff_hot (whole run; 5.88 in the first cut)
   * - R4
     - Pseudo-resistors collapse at ff_hot: the high-pass corner moves to tens of Hz, their noise and
       mismatch grow
     - high
     - Series stacks of long PMOS pseudo-resistors (cir/preamp.spice)
     - gain bench prints the high-pass corner at every corner; cmrr samples include their mismatch.
       Their noise is not simulated (ngspice gives the kit's junctions no noise): pending row
       pseudor_noise, hand estimate 0.25 to 0.35 uVrms at ff_hot (doc/notes/preamp-simulation-limits.md):
       high-pass corner at most 0.38 Hz (ff_hot) at every corner; CMRR worst of 30 samples 86.3 dB (whole run)
   * - R5
     - The model ignores the MIM corner and the OTA's output conductance
     - medium
     - The model bench (bench/model/model_bench.py) measures one C1 and one C2 unit, the preamplifier
       alone and bdota's whole two-port (gm, go, pin and transfer capacitances) at the run's corner and at
       vt_lo, the 10 kHz setting and vt_hi, taken at the model's own fc there (note
       model-two-port-frequency); the transfer capacitance moves fc 2.3 to 3.2%, go 0.9 to 1.0%, the pins
       0.5 to 0.7% (model bench, each corner). Fault F2 (the damping OTA's input on vcm) moves fc 28 to 29%
       against the model
     - Row model_fc at every corner (model bench): 0.053 to 0.256% against 5%, worst of the three vt
       (whole run); F2 caught by model_fc (faults check of the whole run)
   * - R6
     - The tuning span ignores the MIM corner
     - high
     - Span chosen with every corner's cap = high/low in the runs; bdota's gm covers the span with margin
     - Rows tune_low and tune_high at every corner: tune_low 2.21 to 3.61 kHz, tune_high 11.5 to 17.9 kHz at the five corners (whole run; slow corners with cap high)
   * - R7
     - The CM and regulation loops cannot be opened as planned (three CMFBs on n1; no series element
       once bdota is extracted)
     - high
     - bdota brings out cmo/vg and ra1..3/vc1..3; preamp_open, biquad_open and bias_open; bench/stab.sp
       probes every break with Middlebrook's combined injection, all loops on n1 opened as one, at
       vt_lo, the 10 kHz setting and vt_hi
     - Rows pm_preamp, pm_preamp_cm, pm_reg, pm_ota_cm and pm_bias at every corner, schematic preamp and bias, extracted bdota in all four positions (whole run): pm_preamp 98.9 to 101.5 deg, pm_preamp_cm 60.9 to 72.5, pm_reg 64.6 to 72.8, pm_ota_cm 51.3 to 53.0, pm_bias 80.3 to 83.0
   * - R8
     - Electrode overload forward-biases the body junctions for the recovery time R Cf
     - medium
     - The overload bench (bench/overload.sp: 20 mV, 10 ms differential electrode pulse from the settled
       10 kHz setting, 300 ms after it) and the project row overload (recover_ms at most 10 ms). The
       recovery is not R Cf: in 10 ms the pseudo-resistors pass little charge; the strings' inner nodes
       give theirs back afterwards as a slow excursion of the output (out_slow_mv, held to the same 50 mV).
       No clamp: the bench shows no lasting harm, though the bodies reach 0.58 to 0.73 V below their
       sources during the pulse (note startup-summing-nodes)
     - Row overload at every corner: recover_ms 0.075 to 0.123 ms; out_slow_mv 6.0 to 40.3 mV (ff_hot,
       the thinnest margin); vsb_max_v 0.584 to 0.730 V, recorded (whole run)
   * - R9
     - The 4 uVrms noise stretch does not fit 160 uW
     - low
     - None in this mode: a low-noise mode after the specification is built
     - Stretch row noise_stretch, unmet as expected and listed under noise_stretch in signoff/pending:
       4.35 uVrms at tt (whole run)
   * - R10
     - The THD shares did not add up (-55 and -46 dB add to -43.4 dB)
     - medium
     - Biquad share -48 dB, total -44.8 dB
     - Row thd at every corner, with the preamplifier's own THD printed beside it (thd_pre_db): row thd met: -46.7 dB (ss_cold) to -50.3 dB, preamplifier alone -65.3 (ss_cold) to -92.7 dB (whole run)
   * - S1
     - Three CMFB amplifiers on n1 fight under mismatch and can switch off the damping OTA
     - high
     - OTA 2's cmo alone drives the triode gates of OTAs 1, 2 and 3 (cir/biquad.spice)
     - Project rows peaking (cmrr.peak_db at most 1 dB) and cm_mismatch (cmrr.cm_err_mv at most 50 mV),
       30 fixed-seed samples at tt: peaking at most 0.015 dB; cm_mismatch 24.6 mV worst (met since the third attempt, V5) (whole run)
   * - S2
     - The start-up row passes if the channel settles in a wrong state
     - high
     - Settled means each common mode within 25 mV and the supply current within 5% of the operating
       point at the same corner and vt, which itself must hold every common mode within 50 mV of vcm
     - Row startup at every corner (bench/startup.sp): met at every corner, 0.092 to 0.143 ms, worst of the three vt points (whole run); see V7 for the summing nodes
   * - S3
     - Stability and power measured at an unstated Vtune
     - medium
     - stab and startup run at vt_lo, the 10 kHz setting and vt_hi; power takes the worst of the span
     - Rows pm_* and startup at every corner; power at tt: power 139 uW at tt, worst of the span (whole run); stab and startup rows as in R7 and S2
   * - V1
     - Junctions and wire loads missing: 126 of 149 MOS had no ad/as/pd/ps (about 95 fF missing on each
       preamplifier fold node), and no net carried a wire load
     - high
     - Every MOS carries its junctions by the kit's rule; the undrawn blocks' nets and the wiring
       between blocks carry estimated wire loads, by one rule (cir/README.md); bdota is drawn and
       simulated extracted
     - Every row rerun, every row judged again in the whole run; what moved at each step is in doc/notes/parasitics-what-moved.md
   * - V2
     - Three rows passed by less than parasitics take: pm_ota_cm 45.9 deg (ff_cold, vt_hi), vsb 0.391 V
       (ss_hot), noise 5.88 uVrms (ff_hot); netlist comments quoted 84 to 90 deg from a voltage-only
       injection
     - medium
     - cmo and vgf diode stacks L 12 to 9, so the triodes' gate drive sits just above vt_hi: the cmo pole
       rises and the regulation amplifiers' noise reaching the input falls (doc/notes/bdota-triode-overdrive.md);
       the preamplifier's sense strings' bodies on their followers, so its output CM holds under signal and
       OTA 1's bodies keep their window (doc/notes/preamp-cm-sense-nonlinearity.md); the drawn OTA's CMFB
       chain in adjacent rows, which took the extracted n1 loop from 41.8 to 47.1 deg at tt
       (doc/notes/bdota-layout-cm-wiring.md); stale figures out of the bdota and biquad headers
     - The same rows on the extracted OTA, whole run: pm_ota_cm 51.3 deg worst (ss_hot; 45.9 before), vsb 0.383 V worst (ff_hot; 0.391 before), noise 4.91 uVrms worst (ff_hot; 5.88 before); pm_reg, which the extraction and the offset fix thinned to 46.4 deg, is back to 64.6 deg (doc/notes/bdota-reg-loop-extracted.md)
   * - V3
     - The bias block's vcm loop had no stability shown in place (a dev bench on a sed-made copy with
       ideal loads)
     - medium
     - bias_open (cir/bias.spice) probed in place in bench/stab.sp; the sed-made copy, its generator and
       its bench are removed from dev/
     - Locked row pm_bias at every corner: met at every corner, 80.3 (ff_cold) to 83.0 deg (whole run)
   * - V4
     - The body window and THD were judged only on the nominal circuit; under mismatch a body at rest
       sat 0.325 V below vdd, so the 0.5 Vpp swing would take it to 0.46 V
     - high
     - Project rows on thd.thd_db and thd.vsb_max_v over the 30 fixed-seed samples. Three recorded
       attempts on the spread: the CMFB references' match (V5), then the regulation amplifiers' top
       sources, which set most of the offset, 9x larger (untrimmed offset 71 to 32 mV); larger level
       shifters were tried and dropped (doc/notes/thd-vsb-mismatch.md)
     - Project rows thd_mismatch and vsb_mismatch (thd bench, 30 samples, tt): thd_mismatch met, -43.4 dB worst; vsb_mismatch missed, 0.4051 V worst, 3 of 30 over (whole run of .ci/run at 6202c37; -43.1 dB and 0.4073 V in earlier whole runs): pending with its three recorded attempts (doc/notes/thd-vsb-mismatch.md); least pull-up headroom 0.083 V over the samples (the same run)
   * - V5
     - The common-mode error under mismatch: 60.6 mV against the project row's 50 mV after two attempts
     - medium
     - Third recorded attempt (doc/notes/bdota-cm-mismatch.md): gain ahead of cmo (k = 2) was tried and
       dropped (pm_ota_cm 22.3 deg at ff_cold); the cause found was the spread of the three OTAs' CMFB
       reference currents from small vbn mirrors, which one cmo on n1 cannot serve; fixed with larger
       vbn mirrors (XB2 W=8 L=16, M34 and XB3 W=4 L=16, the amplifiers' tails at the same L)
     - Project row cm_mismatch (cmrr bench, 30 samples, tt): met: 24.6 mV worst of 30 samples (whole run; 60.6 before)
   * - V6
     - thd08 measured 7% above 0.8 Vpp (out_vpp 0.858)
     - low
     - The THD benches set the amplitude so that the output is 0.5 or 0.8 Vpp within 1%, and fail the
       run otherwise (bench/lib/thd.spice)
     - thd and thd08 print out_vpp: out_vpp 0.4998 to 0.4999 at the five corners, 0.7997 for thd08 at tt (whole run)
   * - V7
     - Start-up leaves the preamplifier's summing nodes where the electrodes' ramp put them (0.839 V
       against 0.602 V at ss_cold), unmoved for hours, while the startup row checks only the outputs'
       common modes and the supply current
     - high
     - The start-up bench shows the channel working where start-up leaves the summing nodes: at the
       10 kHz setting the 1 kHz gain after start-up (a tone from 9 ms, read over 10 to 12 ms) must lie
       within the gain row, beside the common-mode and supply checks; the summing nodes' common mode is
       recorded (sum_cm_mv). A power-up fast settle (switches across the pseudo-resistors, timed by a
       charging MIM) was built, met start-up in 2.8 to 4.3 ms, and was removed: its switches leak next to
       vdd in overload at the fast corners and broke the overload row (note startup-summing-nodes).
       Thin: at ss_cold the preamplifier's output common mode ends 21.2 mV from the operating point
       against 25, and electrodes whose common mode ends 10 mV above vdd/2 at power-up break it; a wider
       input common-mode range in the preamplifier would serve, not made here
     - Row startup at every corner: 0.092 to 0.143 ms; gain after start-up 39.749 to 40.000 dB;
       summing nodes' common mode -206.9 to +229.8 mV from the operating point (whole run)
   * - L1
     - The drawn OTA's matched row was common centroid but not symmetric in its surroundings: dummies
       stood only beside M1's halves and the wells differed in width, so M1, M2, M13 and M14 saw
       different well edges and neighbouring poly (a systematic offset that the kit's models, without
       well-proximity terms, do not show); a comment placed the reference mirror at the sense mirror's x
     - medium
     - layout/bdota.py draws every matched device of the core row between two shorted dummies, each in a
       well of its own of equal width and edge distance; the comment gives the mirrors' true 17.28 um
       spacing (note bdota-layout-dummies)
     - signoff/bdota.toml: DRC and LVS pass, extraction and the gm row rerun on the drawn cell; every
       channel row rerun on its extraction (whole run at a9232a6; bdota area 59623 um^2); the layout
       picture doc/plots/bdota_layout.png (make layout-plot)
   * - W1
     - Offsets set the dead band: inverting dv flips the error but not the replica's or the comparator's
       offset, so the code rests anywhere within 3 to 6% at 10 kHz
     - high
     - The replica is chopped inside each integration (inputs and outputs swapped together, parked for a
       period at the swap); a measurement is two integrations with dv inverted, which removes the
       comparator's offset (rtl/tunectl.sv, cir/tune_sc.spice)
     - Not yet run under mismatch: signoff/pending auto_mismatch. At tt the approximation's last trials
       read +0.35 and -0.61 mV at the two polarities (autotune bench, signoff sim at tt)
   * - W2
     - A passive integrator does not integrate: Cs empties onto the replica's outputs
     - high
     - An active integrator in tune_sc (virtual grounds, Ci = 0.985 pF a side, one CMFB owning its
       outputs); the strobe ends a phase 2
     - autotune bench prints the integrator at every strobe (it turns sign across the balance: -161.5 /
       +164.9 mV at code 256, +0.35 / -0.61 mV at 373); row sc_sign (tune_sc bench) at every corner
   * - W3
     - The replica and Cs see different dv (a 1 uA dv pair sags in each phase 1): fc 9 to 11% high
     - high
     - 22 pF across the dv pair, the replica's path taken apart from Cs's; the chop swap parked, so the
       replica's turn-round reaches neither side (note autotune-chop-transient)
     - Row sc_dv at every corner (tune_sc bench): 0.068% at tt, 0.010 to 0.181% at the others (note autotune-corners-first-run); autotune bench prints dv_mean_mv against dv_cs_mv (Cs's
       charge per period, which also holds the virtual grounds' gap, note tune-sc-vg-gm-error)
   * - W4
     - The autotune run does not fit the CPU budget
     - medium
     - tunectl's interval is a port; the bench runs short waits (NH = 4, T_DAC = 4), the loop alone with
       vtr loaded by the filter OTAs' vtune capacitance, ngspice's default trtol (note autotune-cpu)
     - autotune bench at tt: 172 CPU-s alone, 221 CPU-s in the whole run of `.ci/run` at 2e2edb6, against
       the 240 of the budget; the other corners and 0.5 MHz not timed yet (signoff/pending auto_corners)
   * - W5
     - Cutting the replica's ib alone forward-biases its wells
     - high
     - NMOS footers on the replica's vss and ib sink (cir/cirtri_auto.spice); its inputs held at vdd
       until tune_sc is ready (note tune-sc-wake-vsb)
     - tune_sc bench at tt on the extracted replica: Vsb 0.149 V asleep, 0.779 V waking, over the 0.4 V
       limit (signoff/pending auto_vsb)
   * - W6
     - Cs as one filter unit is 2.3% large
     - medium
     - Cs = 30 x 29.32 um, 1.777 pF, bottom plate on the unswitched side (cir/tune_sc.spice)
     - Row auto_fc10 at tt (autotune bench): 4.68% against 5%
   * - W7
     - A 1 mV DAC step is 1.6% of gm at the 5 kHz setting
     - medium
     - A 9-bit DAC, 0.30 mV a step at tt (cir/tune_dac.spice)
     - Row dac_monotonic at every corner (tune_dac bench); at tt one step moves fc by 0.166%
       (autotune bench, step_pct); the step at every corner and at 5 kHz: signoff/pending auto_corners
   * - W8
     - Power passes 160 uW while the replica is on; a stopped clock leaves it on; locked is raised at a
       clamp; a reset code of 0
     - high
     - The clock-loss one-shot in tune_sc drops rep_on about 11 us after sc_clk stops; clamped high and
       locked low at a clamp; reset code mid-span (256)
     - tune_sc bench at tt: one-shot 11.2 us; the power bench in auto mode: signoff/pending auto_power
   * - D1
     - Tracking's dead band (first integration after a wake reads low) held a cooled chip's cutoff over
       5% above fclk/100
     - medium
     - None: the specification sets auto mode no figure; README and datasheet say so
     - None: autotune runs only the approximation
