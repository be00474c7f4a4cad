* bdota: body-driven triode OTA of the Cirtri biquad (after Zhang and El-Masry, Figs. 1, 3 and 7b).
* I_outp = -I_outn = gm (v(inp) - v(inn))/2 with gm = beta K Vsd, Vsd = vdd - vtune (Cirtri
* architecture, Levels). Sizes in um (decks run with scale 1e-6). Loop-break pairs are NOT joined
* here: cmo/vg (CMFB), ra1/vc1, ra2/vc2 (core regulation), ra3/vc3 (CMFF regulation); biquad joins them.
* ib: 1.0 uA leaves through this pin into the bias block's sink; every branch is mirrored from it.
*
* Tuning span (locked corner parameters; vt = vdd - vtune, the same at every corner): vt_lo = 0.04 V,
* vt_hi = 0.24 V. Figures on this netlist (schematic with junctions), each with its run (signoff sim):
*   gm, outputs held at vcm (dev/bdota gm bench): at vt = 0.04 V 0.508 tt, 0.438 ss_hot,
*   0.537 ss_cold, 0.568 ff_cold, 0.464 ff_hot uS; at vt = 0.25 V 2.66 tt, 2.36 ss_hot, 2.78 ss_cold,
*   2.91 ff_cold, 2.46 ff_hot uS.
*   alone, 20 pF loads (dev/bdota op bench, tt, vt = 0.15 V): supply 10.69 uA (ib diode included);
*   output CM within 2.05 mV of vcm over the span at all five corners (op bench, each corner);
*   DC gain 45.9 to 50.6 dB at tt over the span (dev/bdota small bench, since moved into the model
*   bench as bench/model/bdota.sp).
*   In the channel, extracted in all four positions (whole make test, the run the README's table names):
*   cutoff 2.21 (ss_hot) to 3.61 kHz (ff_cold) at vt_lo, 11.49 (ss_hot) to 17.85 kHz (ff_cold) at vt_hi
*   (tune bench); n1 CM loop (OTA 2's CMFB on OTAs 1 to 3) 51.3 (ss_hot) to 53.0 deg (ff_cold), least at
*   vt_hi; regulation loops 64.6 (ff_cold) to 72.8 deg (stab bench, worst over vt_lo, the 10 kHz setting
*   and vt_hi); under mismatch (cmrr bench, 30 fixed-seed samples at tt, at 10 kHz) worst CM error
*   24.6 mV over the outputs, n1 and the preamplifier, untrimmed output offset within 32 mV (notes
*   bdota-cm-mismatch, thd-vsb-mismatch, bdota-reg-loop-extracted).

* Regulation amplifier: folded cascode, NMOS input (its inputs sit near vdd), after Fig. 7(b).
* Holds fb at ref; out falls when fb rises (out drives the gate of a PMOS cascode above fb).
.subckt bdota_ra ref fb out vbp vbpc vbn vdd vss
XA0  tl  vbn  vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=16 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ tail from the vbn diode at its L; W/L 2.2x XB2's leaves in the fold about what the
* first cut's L=4 pair left: the fold's mirror noise grows with its current (note bdota-cm-mismatch, attempt 3)
XA1  fa  ref  tl  vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input, 200 um^2 for 1/f noise (design review R3)
XA2  fb2 fb   tl  vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input, matched to XA1
XA5  fa  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ top source 0.375 uA (0.3 pair + 0.07 folded), weak inversion: works at Vsd 0.12-0.15 V;
* 216 um^2 (9x the first cut's 12/2): its current mismatch lands whole in the 0.07 uA fold, so it set most of the
* amplifier offset, which sets M1 against M2 (note thd-vsb-mismatch, attempt 3); L as XB0 so the ratio holds
XA6  fb2 vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ top source, matched to XA5
XA7  ga  vbpc fa  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folded cascode, 0.125 uA
XA8  out vbpc fb2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folded cascode, output side
XA9  ga  ga   vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, long for output resistance (gain)
XA10 out ga   vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output
XCca out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30          $ 1.8 pF, one of two (3.6 pF): the dominant pole; the loop crosses well below the fold/mirror poles
XCcb out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30          $ 1.8 pF, two of two (a 30 x 30 um square is the kit generator's largest)
* With XA5/XA6 at 36/6 loading the folds, one 1.8 pF square left the regulation loops 46.4 deg at ff_cold
* on the extracted OTA (stab bench, pm_reg); two give 73.7 deg on the schematic against 59.4 with one
* (stab bench, ff_cold, --schematic). Note bdota-reg-loop-extracted.
.ends bdota_ra

.subckt bdota inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd vss

* ---- bias: PMOS diode at ib (1.0 uA), mirrors in weak/moderate inversion (PMOS L=6, as the regulation
* amplifiers' top sources XA5/XA6 that set the OTA offset; the NMOS mirrors from vbn L=16, for the match of
* the CMFB reference between OTAs)
XB0  ib   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=6 ad=26.68 as=26.68 pd=184.58 ps=184.58 $ ib diode; W/L 15.3, not 16: at L=6 the mirrors' low Vsd
* gives 4% less current than at L=2, and W=92 restores 0.5 uA in XUp/XUn and 0.27 uA in XB1 within 1.5% (scratch op deck, each corner)
XB1  vbn  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.25 uA into the NMOS bias diode; L as XB0
XB2  vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS bias diode, 0.25 uA; 128 um^2 (with M34) for the CMFB reference's match between OTAs
XB3  vbpc vbn  vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.125 uA for the folded-cascode gate bias; L as XB2
XB4  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-W/L diode: vbpc about 0.2 V + Vsg below the cascodes' Vsg

* ---- level shifters (cir/README contract): lvt W=2 L=4 follower, own well, body at source, 0.5 uA
* (8/12 with the bias block's replica cut their offset share but raised the CM error under mismatch to
* 59 mV: note thd-vsb-mismatch, attempt 3)
XLp  vss  inp  bp  bp  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ contract device
XLn  vss  inn  bn  bn  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ contract device
XUp  bp   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ pull-up 0.5 uA, weak inversion: Vsd >= 0.1 V is enough; L as XB0
XUn  bn   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ pull-up 0.5 uA

* ---- core: triode pair M1/M2, sources at vdd, bodies driven (own wells), gates at vg (CMFB)
* gm = beta K Vsd: W/L = 0.5 sets the 10 kHz setting near the span's middle (header); L=8 for matching and 1/f.
* Each of M1, M2 is two unit halves of W=2 (the CMFF M13, M14 are one unit each), so that the
* CMFF halves match the core per unit width (narrow-width effects cancel).
XM1a d1   vg   vdd bn  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M1 half; body from inn so I_outp = +gm vd/2
XM1b d1   vg   vdd bn  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M1 half
XM2a d2   vg   vdd bp  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M2 half, matched to M1
XM2b d2   vg   vdd bp  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M2 half
XM3  outp vc1  d1  d1  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulated cascode; lvt, body at source: fits Vsg at 1.62 V
XM4  outn vc2  d2  d2  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulated cascode
XR1  vtune d1 ra1 ib vbpc vbn vdd vss bdota_ra              $ holds d1 at vtune
XR2  vtune d2 ra2 ib vbpc vbn vdd vss bdota_ra              $ holds d2 at vtune

* ---- CMFF: M13/M14 half the width of M1/M2, bodies at bp/bn: their sum carries the input CM current
XM13 d3   vgf  vdd bp  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit: half of M1
XM14 d3   vgf  vdd bn  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit: half of M2
XM15 ncm  vc3  d3  d3  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFF cascode, as M3
XR3  vtune d3 ra3 ib vbpc vbn vdd vss bdota_ra              $ holds d3 at vtune
* NMOS self-cascoded mirror: a 3 x 9.5/18 stack (513 um^2, overdrive near 0.3 V) under a wide cascode
XM16 ncm  ncm  t3  vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode of the CMFF diode
XM17a t3  ncm  s3a vss sky130_fd_pr__nfet_01v8 w=9.5 l=18 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ sink stack
XM17b s3a ncm  s3b vss sky130_fd_pr__nfet_01v8 w=9.5 l=18 ad=2.755 as=2.755 pd=19.58 ps=19.58
XM17c s3b ncm  vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=18 ad=2.755 as=2.755 pd=19.58 ps=19.58
XM5  outp ncm  t1  vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode of the outp sink
XM7a t1   ncm  s1a vss sky130_fd_pr__nfet_01v8 w=9.5 l=18 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ outp sink stack, matched to M17
XM7b s1a  ncm  s1b vss sky130_fd_pr__nfet_01v8 w=9.5 l=18 ad=2.755 as=2.755 pd=19.58 ps=19.58
XM7c s1b  ncm  vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=18 ad=2.755 as=2.755 pd=19.58 ps=19.58
XM6  outn ncm  t2  vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode of the outn sink
XM8a t2   ncm  s2a vss sky130_fd_pr__nfet_01v8 w=9.5 l=18 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ outn sink stack
XM8b s2a  ncm  s2b vss sky130_fd_pr__nfet_01v8 w=9.5 l=18 ad=2.755 as=2.755 pd=19.58 ps=19.58
XM8c s2b  ncm  vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=18 ad=2.755 as=2.755 pd=19.58 ps=19.58

* ---- CMFB after Fig. 3: triode sensing (lvt PMOS at vdd, gates at the outputs) against a replica
* at vcm; cmo is a PMOS diode, so vg tracks vdd - |Vtp| - V0 over corners. The vgf diode (CMFF
* gates) is fed through a chain identical to the sense chain, so that at balance vg = vgf and the
* output CM sits at vcm with no systematic offset.
XM22 s2r  vcm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ vb replica triode, gate at vcm; W/L sets the sense Vsd near 0.1 V
XM23 s2r  vcm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ vb replica triode, gate at vcm
XM27 vb   vb   s2r vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode: vb sets a small Vsd on the triode pairs
XM34 vb   vbn  vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica current 0.125 uA (half XB2); 64 um^2: it sets vgf, and the
* n1 loop holds one cmo against three OTAs' vgf, so their spread is a CM error (note bdota-cm-mismatch)
XM24 s1r  outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sense triode, gate at outp (triode: DM cancels in the sum)
XM25 s1r  outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sense triode, gate at outn
XM26 n28  vb   s1r vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common gate, holds the sense Vsd; 32 um^2: its dVt is a share of Vsd
XM28 n28  n28  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sense current diode; 30 um^2, moderate inversion for matching
* The sense current reaches the cmo diode 3:1 (three units of M30 into three parallel diode stacks):
* the diode's Vsg and the CMFB's DC gain are those of one unit, but the pole at cmo (the diode's gm
* against the triode gates it drives, three OTAs' worth on n1 in the biquad) sits three times higher.
* Without it the biquad's n1 common-mode loop had 34.6 deg at vt_hi (stab bench, tt).
XM30a cmo n28  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ inverts the sense current into the cmo diode, unit 1 of 3
XM30b cmo n28  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 2 of 3 (own instance: own mismatch draw)
XM30c cmo n28  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 3 of 3
XM32a cmo cmo  m32a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cmo diode stack 1 of 3, 2 in series (L 18): Vsg = |Vtp| + V0, V0 just above the triodes' Vsd at vt_hi
* (note bdota-triode-overdrive: a smaller V0 cut the regulation amplifiers' noise through gds1 and moved the cmo pole up)
XM32b m32a cmo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM32c cmo cmo  m32c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack 2 of 3
XM32d m32c cmo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM32e cmo cmo  m32e vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack 3 of 3
XM32f m32e cmo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM35 s3r  vcm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reference triode, gate at vcm (as M24)
XM36 s3r  vcm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reference triode, gate at vcm (as M25)
XM37 n29  vb   s3r vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as M26
XM29 n29  n29  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as M28
XM31a vgf n29  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as M30a-c (3:1 into three stacks)
XM31b vgf n29  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM31c vgf n29  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM33a vgf vgf  m33a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vgf diode (CMFF gates), as M32a-f
XM33b m33a vgf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33c vgf vgf  m33c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33d m33c vgf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33e vgf vgf  m33e vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33f m33e vgf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bdota
