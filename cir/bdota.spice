* bdota: body-driven triode OTA of the Cirtri biquad (after Zhang and El-Masry, Figs. 1, 3 and 7b).
* I_outp = -I_outn = gm (v(inp) - v(inn))/2 with gm = beta K Vsd, Vsd = vdd - vtune (Cirtri
* architecture, Levels). Sizes in um (decks run with scale 1e-6). Loop-break pairs are NOT joined
* here: cmo/vg (CMFB), ra1/vc1, ra2/vc2 (core regulation), ra3/vc3 (CMFF regulation); biquad joins them.
* ib: 1.0 uA leaves through this pin into the bias block's sink; every branch is mirrored from it.
*
* Proposed tuning span (vt = vdd - vtune, the same at every corner): vt_lo = 0.04 V, vt_hi = 0.24 V.
* Measured on this netlist (dev benches, schematic; outputs held at vcm for gm):
*   gm at vt = 0.04 V (dev gm): 0.514 tt, 0.441 ss_hot, 0.543 ss_cold, 0.578 ff_cold, 0.469 ff_hot uS;
*   gm = 1.78 uS near vt = 0.150 V at tt (dev gm: 1.564 at 0.13, 1.885 at 0.16);
*   gm at vt = 0.25 V (dev gm): 2.75 tt, 2.41 ss_hot, 2.88 ss_cold, 3.06 ff_cold, 2.54 ff_hot uS;
*   output CM within 2.1 mV of vcm over vt = 0.04..0.24 V at all five corners (dev op);
*   supply 11.05 uA at tt, vt = 0.15 V (dev op); DC gain 44.8 to 49.7 dB at tt over the span (dev small);
*   phase margins at tt, 20 pF per output: CMFB 84 to 88 deg, regulation loops 64.8 to 77.2 deg (dev loops).
* Open: output CM under mismatch, 5 samples at tt: sigma 10.9 mV at vt = 0.15 V, one sample 60 mV at
* the span's low end (note "bdota: output common mode under mismatch").

* Regulation amplifier: folded cascode, NMOS input (its inputs sit near vdd), after Fig. 7(b).
* Holds fb at ref; out falls when fb rises (out drives the gate of a PMOS cascode above fb).
.subckt bdota_ra ref fb out vbp vbpc vbn vdd vss
XA0  tl  vbn  vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 0.5 uA: 2x the 0.25 uA vbn diode
XA1  fa  ref  tl  vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input, 200 um^2 for 1/f noise (design review R3)
XA2  fb2 fb   tl  vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input, matched to XA1
XA5  fa  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ top source 0.375 uA (0.25 pair + 0.125 folded), weak inversion: works at Vsd 0.12-0.15 V
XA6  fb2 vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ top source, matched to XA5
XA7  ga  vbpc fa  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folded cascode, 0.125 uA
XA8  out vbpc fb2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folded cascode, output side
XA9  ga  ga   vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, long for output resistance (gain)
XA10 out ga   vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output
XCc  out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25          $ 1.25 pF: dominant pole, loop UGF (<= 0.8 MHz) well below the fold/mirror poles
.ends bdota_ra

.subckt bdota inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd vss

* ---- bias: PMOS diode at ib (1.0 uA), mirrors in weak/moderate inversion (L=2 for matching and ro)
XB0  ib   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ ib diode, 4 units of 8/2 per 0.25 uA
XB1  vbn  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.25 uA into the NMOS bias diode
XB2  vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS bias diode, unit 2/4 per 0.25 uA
XB3  vbpc vbn  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.125 uA for the folded-cascode gate bias
XB4  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-W/L diode: vbpc about 0.2 V + Vsg below the cascodes' Vsg

* ---- level shifters (cir/README contract): lvt W=2 L=4 follower, own well, body at source, 0.5 uA
XLp  vss  inp  bp  bp  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ contract device
XLn  vss  inn  bn  bn  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ contract device
XUp  bp   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pull-up 0.5 uA, weak inversion: Vsd >= 0.1 V is enough
XUn  bn   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pull-up 0.5 uA

* ---- core: triode pair M1/M2, sources at vdd, bodies driven (own wells), gates at vg (CMFB)
* gm = beta K Vsd: W/L = 0.5 gives 1.78 uS near Vsd 0.15 V at tt; L=8 for matching and 1/f.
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
XM34 vb   vbn  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica current 0.125 uA (half unit)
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
XM32a cmo cmo  m32a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cmo diode stack 1 of 3, 2 in series (L 24): Vsg = |Vtp| + V0 target
XM32b m32a cmo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM32c cmo cmo  m32c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack 2 of 3
XM32d m32c cmo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM32e cmo cmo  m32e vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack 3 of 3
XM32f m32e cmo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM35 s3r  vcm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reference triode, gate at vcm (as M24)
XM36 s3r  vcm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reference triode, gate at vcm (as M25)
XM37 n29  vb   s3r vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as M26
XM29 n29  n29  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as M28
XM31a vgf n29  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as M30a-c (3:1 into three stacks)
XM31b vgf n29  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM31c vgf n29  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM33a vgf vgf  m33a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vgf diode (CMFF gates), as M32a-f
XM33b m33a vgf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33c vgf vgf  m33c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33d m33c vgf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33e vgf vgf  m33e vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33f m33e vgf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bdota
