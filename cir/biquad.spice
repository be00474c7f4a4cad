* Cirtri biquad: second-order Gm-C low-pass, Tow-Thomas loop of four identical bdota on MIM capacitors
* (Cirtri architecture, Filter; design review R3, R7).
*
* Each bdota gives I_outp = -I_outn = gm (v(inp) - v(inn))/2 into its outputs, so with the differential
* voltages vin, vn1 = n1p - n1n, vout = outp - outn and C1, C2 per side to vss:
*   s C1 vn1  = gm vin - gm vn1 - gm vout     (OTA 1 in -> n1; OTA 2 damping; OTA 3 out -> n1, negative)
*   s C2 vout = gm vn1                        (OTA 4 n1 -> out)
*   H(s) = w0^2/(s^2 + s w0/Q + w0^2), DC gain 1 (0 dB), w0 = gm/sqrt(C1 C2), Q = sqrt(C1/C2).
* C1 = 20 pF, C2 = 40 pF per side (38 pF here plus the 2 pF bench load standing for the ADC):
* Q = 0.707 (Butterworth, so fc = f0), fc = 10 kHz at gm = 1.78 uS, 5 kHz at 0.89 uS.
*
* Capacitors: sky130_fd_pr__cap_mim_m3_1 (2.0 fF/um^2 at nominal; its sides, 2 to 30 um in the kit's
* device generator, grow by 0.15 um in the model). The largest allowed instance, 30 x 30 um, is
* 1.818 pF: C1 is 11 of them per side (20.0 pF), C2 is 21 of 30 x 29.86 um per side (38.0 pF).
* Every capacitor is a separate instance (no m=), so each side draws its own mismatch; c1 goes to vss.
* The plates' parasitics are not in the kit's model.
*
* Common mode (a review case): OTAs 1, 2 and 3 all drive n1, and three CMFB amplifiers fighting over one
* node can, under mismatch, push one OTA's gates until its triode pair turns off. So OTA 2's CMFB alone
* drives the triode gates of OTAs 1, 2 and 3 (vg_1 = vg_2 = vg_3 = cmo_2); cmo_1 and cmo_3 stay on their
* own internal loads. OTA 4 alone drives out: cmo_4 -> vg_4. Every regulation pair ra_k -> vc_k is joined.
*
* Figures in the channel, bdota extracted in all four positions (whole make test, the run the README's
* table names): the 10 kHz setting at vt = 0.152 V tt, 0.202 ss_hot, 0.164 ss_cold, 0.118 ff_cold,
* 0.146 ff_hot (gain bench's bisection). CM loops in place (stab bench, worst over vt_lo, the 10 kHz
* setting and vt_hi): n1 51.3 (ss_hot) to 53.0 deg (ff_cold), least at vt_hi; out at least 84.4 deg.
* Under mismatch (cmrr bench, 30 fixed-seed samples at tt): CM error at most 24.6 mV at the outputs, n1
* or the preamplifier; bodies at most 0.285 V below vdd at rest; peaking at most 0.015 dB (notes
* bdota-cm-mismatch, biquad-cm-error-mismatch). The four OTAs' supply current: dev/channel current bench.

* biquad_open brings every loop-break pair out unjoined (design review R7) for the stab bench;
* biquad is biquad_open with the joins made in its instance line.
* Ports: inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 vdd vss; each ib_k sinks OTA k's 1.0 uA.

.subckt biquad_open inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 vdd vss
+ cmo_1 vg_1 ra1_1 vc1_1 ra2_1 vc2_1 ra3_1 vc3_1
+ cmo_2 vg_2 ra1_2 vc1_2 ra2_2 vc2_2 ra3_2 vc3_2
+ cmo_3 vg_3 ra1_3 vc1_3 ra2_3 vc2_3 ra3_3 vc3_3
+ cmo_4 vg_4 ra1_4 vc1_4 ra2_4 vc2_4 ra3_4 vc3_4

* OTA 1: in -> n1 (+gm vin)
X1 inp inn n1p n1n vtune vcm ib1 cmo_1 vg_1 ra1_1 vc1_1 ra2_1 vc2_1 ra3_1 vc3_1 vdd vss bdota
* OTA 2: damping, n1 into itself with inputs crossed (-gm vn1): a resistor 1/gm on each side
X2 n1n n1p n1p n1n vtune vcm ib2 cmo_2 vg_2 ra1_2 vc1_2 ra2_2 vc2_2 ra3_2 vc3_2 vdd vss bdota
* OTA 3: out -> n1 with inputs crossed (-gm vout): closes the loop negative
X3 outn outp n1p n1n vtune vcm ib3 cmo_3 vg_3 ra1_3 vc1_3 ra2_3 vc2_3 ra3_3 vc3_3 vdd vss bdota
* OTA 4: n1 -> out (+gm vn1): the integrator on C2
X4 n1p n1n outp outn vtune vcm ib4 cmo_4 vg_4 ra1_4 vc1_4 ra2_4 vc2_4 ra3_4 vc3_4 vdd vss bdota

* C1 = 20 pF per side on n1: 11 x (30 x 30 um) = 11 x 1.818 pF
XC1p01 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p02 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p03 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p04 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p05 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p06 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p07 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p08 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p09 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p10 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p11 n1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n01 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n02 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n03 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n04 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n05 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n06 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n07 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n08 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n09 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n10 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n11 n1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2 = 38 pF per side on out (+2 pF ADC load = 40 pF): 21 x (30 x 29.86 um) = 21 x 1.810 pF
XC2p01 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p02 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p03 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p04 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p05 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p06 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p07 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p08 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p09 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p10 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p11 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p12 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p13 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p14 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p15 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p16 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p17 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p18 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p19 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p20 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p21 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n01 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n02 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n03 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n04 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n05 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n06 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n07 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n08 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n09 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n10 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n11 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n12 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n13 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n14 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n15 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n16 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n17 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n18 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n19 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n20 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n21 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86


* ---- estimated wire loads (cir/README.md, wire loads: 0.1 fF/um of route) ----
* n1 and out each run along their MIM array and to three OTAs (400 um); the CMFB net cmf1 runs from
* OTA 2's cmo to the triode gates of OTAs 1, 2 and 3 (100 um a branch, on the vg side, so that the
* stab bench, which opens cmf1 between cmo_2 and the vg branches, keeps them); each join of a
* regulation pair and OTA 4's cmo/vg lies beside its OTA (20 um, on the vc or vg side).
Cw_n1p n1p vss 40f
Cw_n1n n1n vss 40f
Cw_outp outp vss 40f
Cw_outn outn vss 40f
Cw_vg_1 vg_1 vss 10f
Cw_vg_2 vg_2 vss 10f
Cw_vg_3 vg_3 vss 10f
Cw_vg_4 vg_4 vss 2f
Cw_vc1_1 vc1_1 vss 2f
Cw_vc2_1 vc2_1 vss 2f
Cw_vc3_1 vc3_1 vss 2f
Cw_vc1_2 vc1_2 vss 2f
Cw_vc2_2 vc2_2 vss 2f
Cw_vc3_2 vc3_2 vss 2f
Cw_vc1_3 vc1_3 vss 2f
Cw_vc2_3 vc2_3 vss 2f
Cw_vc3_3 vc3_3 vss 2f
Cw_vc1_4 vc1_4 vss 2f
Cw_vc2_4 vc2_4 vss 2f
Cw_vc3_4 vc3_4 vss 2f
.ends biquad_open

* biquad: the joins. vg_1 = vg_2 = vg_3 = cmo_2 (net cmf1); cmo_1, cmo_3 unjoined (own loads);
* vg_4 = cmo_4 (net cmf2); ra_k = vc_k for every regulation amplifier of every OTA.
.subckt biquad inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 vdd vss
Xo inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 vdd vss
+ cmo1u cmf1 r11 r11 r21 r21 r31 r31
+ cmf1 cmf1 r12 r12 r22 r22 r32 r32
+ cmo3u cmf1 r13 r13 r23 r23 r33 r33
+ cmf2 cmf2 r14 r14 r24 r24 r34 r34
+ biquad_open
.ends biquad
