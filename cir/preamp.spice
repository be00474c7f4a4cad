* Cirtri preamplifier: capacitive-feedback amplifier, 40 dB (Cin/Cf = 20 pF / 200 fF), around a fully
* differential folded-cascode OTA with a PMOS input pair, MOS pseudo-resistors across each Cf and a
* resistive-sensing common-mode feedback that holds the output common mode at vcm.
* Sizes in um (decks run with scale 1e-6). Every branch is mirrored from the 1.0 uA taken out of ib.
*
* preamp_open brings the two loops out: sp/sn summing nodes (Cin, Cf, pseudo-resistors), gp/gn OTA
* input gates; cmo CMFB amplifier output (its diode), cmg the top-source gates it drives.
* Differential sense: v(outp) - v(outn) = +100 (v(inp) - v(inn)).

.subckt preamp_open inp inn outp outn vcm ib vdd vss sp sn gp gn cmo cmg

* ---- input and feedback capacitors (MIM; one instance each, matched pairs) ----
* C = 2 fF/um^2 (w + 0.15)(l + 0.15): 99.85 -> 20.0 pF, 9.85 -> 200 fF, ratio exactly 100
XCinp inp sp sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCinn inn sn sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCfp  outn sp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCfn  outp sn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---- pseudo-resistors across each Cf: three pairs in series a side ----
* each pair: two diode-connected PMOS (regular Vt, |Vt| near 1 V, so the channel stays off) sharing
* source and well at the middle node; no well sits on a summing node. Junctions given: they carry the
* conduction. One W=0.42 L=10 pair measured 1.25e12 Ohm at ff_hot, 5.8e13 tt (dev prchar bench, gmin
* 1e-18), so three pairs hold >= 8e11 Ohm at ff_hot with margin for the 0.5 uVrms noise share.
XRp1a outn outn rpm1 rpm1 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRp1b rp1  rp1  rpm1 rpm1 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRp2a rp1  rp1  rpm2 rpm2 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRp2b rp2  rp2  rpm2 rpm2 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRp3a rp2  rp2  rpm3 rpm3 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRp3b sp   sp   rpm3 rpm3 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRn1a outp outp rnm1 rnm1 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRn1b rn1  rn1  rnm1 rnm1 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRn2a rn1  rn1  rnm2 rnm2 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRn2b rn2  rn2  rnm2 rnm2 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRn3a rn2  rn2  rnm3 rnm3 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRn3b sn   sn   rnm3 rnm3 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- bias: PMOS diode at ib, NMOS and cascode gate references ----
XMb0 ib   ib   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.0 uA diode; the PMOS mirror unit (W=8 L=8: Vov ~0.2 V, 64 um^2 for matching)
XMb1 vbn  ib   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.0 uA into the NMOS diode (its mismatch scales all sinks)
XMb2 vbn  vbn  vbs vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit at 1 uA: two W=5 L=20 in series, a tenth of a sink
XMb2s vbs vbn  vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb3 vbnc ib   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA for the NMOS cascode gate
XMb4 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode: Vgs(cascode) + sink Vds (fold 0.30-0.40 V over corners)
XMb5 vbpc vbn  vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ about 0.5 uA (half the unit's W/L) for the PMOS cascode gate
XMb6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode: Vsg(cascode) + top-source Vsd (0.30-0.36 V over corners)

* ---- OTA: PMOS input pair, NMOS folded cascode, PMOS cascoded top sources ----
XMt   tail ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=8 mult=16 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail 16 uA (16 units): 8 uA a side
* input pair: lvt for tail headroom at vcm (tail Vsd 0.45-0.49 V over corners); W/L 150 for gm/Id near
* 17 at 8 uA; 600 um^2 each for 1/f while Cgg stays 1.4 pF (7% of Cin); body on the common source
* (own well) against body effect
XMip  fn   gp   tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58
XMin  fp   gn   tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58
* sinks 10 uA (8 input + 2 output branch): ten NMOS units, each two W=5 L=20 in series (L=40 in
* effect, the kit's models stop at L=20): overdrive near 0.25 V and 2000 um^2 a sink, so their gm and
* 1/f stay small against the input pair's
XMsp  fp   vbn  fps  vss  sky130_fd_pr__nfet_01v8 w=5 l=20 mult=10 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsps fps  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=20 mult=10 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsn  fn   vbn  fns  vss  sky130_fd_pr__nfet_01v8 w=5 l=20 mult=10 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsns fns  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=20 mult=10 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS cascodes, 2 uA, weak inversion: small Vdsat for the low output swing at ss_cold (vcm 0.6 V,
* output down to 0.475 V over a fold node at 0.34 V)
XMcnp outp vbnc fp   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcnn outn vbnc fn   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS cascodes, 2 uA: with the cascoded NMOS side, open-loop gain near 80 dB
* load compensation: the OTA's dominant pole is at its outputs; without a capacitor of its own the
* loops' crossings follow the next stage's light gate load (1 pF design load: 0.18 MHz; biquad input
* alone: 3.4 MHz, CMFB margin 31 deg in the channel's stab bench at tt)
XCop  outp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22           $ 1.0 pF: the design load, in the block
XCon  outn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22           $ 1.0 pF, matched (own instance)
XMcpp outp vbpc tpp  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcpn outn vbpc tpn  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* top sources, 2 uA a side: 1 uA fixed (one unit on ib) + 1 uA from the CMFB (one unit on its 1 uA
* diode, range 0 to 2 uA: covers mirror errors of the sink-minus-input balance); the CMFB's share is
* kept to one unit so that the CM loop's gain crossing stays below its parasitic poles. The two CMFB
* units are W=4.1 against the cmo diode's 4: at their Vsd near 0.3 V they carry a few percent less than
* the diode (channel-length modulation at L=4), a systematic imbalance that the error pair otherwise
* corrects with a static output CM error (with the tail below: -3.5 mV at ss_hot before, +0.9 mV after,
* dev/channel cmswing bench)
XMtfp tpp  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtfn tpn  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtcp tpp  cmg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4.1 l=4 ad=1.189 as=1.189 pd=8.78 ps=8.78
XMtcn tpn  cmg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4.1 l=4 ad=1.189 as=1.189 pd=8.78 ps=8.78

* ---- CMFB: PMOS followers, triode-PMOS sense resistors, replica follower at vcm, NMOS pair ----
* followers 0.5 uA (half a unit; 1/gm ~70 kOhm by hand, against the sense network's capacitance), body on
* source (own well): they keep the sense resistors off the OTA's high output resistance; 16 um^2 each
* for matching (their offset is the output CM's)
XMfsp fop  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfsn fon  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfsr for  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfp  vss  outp fop  fop  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfn  vss  outn fon  fon  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfr  vss  vcm  for  for  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sense resistors: triode PMOS (lvt, on at ss_cold), gate at vss, of order 1 MOhm a string (hand estimate):
* far above the followers' 1/gm, and little signal current out of their 0.5 uA
* (two L=20 in series a side: the kit's models stop at L=20). Each string's bodies sit at its own follower
* output (fop, fon; the followers' wells): with the body at vdd the threshold rose as the string's voltage
* fell, so the conductance followed the signal more steeply and the sensed CM (cms) rose with the square
* of the swing; the CMFB then pulled the output CM down by up to 19.1 mV at the peaks of 0.5 Vpp out
* (ss_hot; 9.6 mV with the bodies here, dev/channel cmswing bench), which moved OTA 1's bodies toward
* the vsb row (note preamp-cm-sense-nonlinearity)
XMrp1 rsp  vss  fop  fop  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp2 cms  vss  rsp  fop  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn1 rsn  vss  fon  fon  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn2 cms  vss  rsn  fon  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MIM bypass across each sense string (300 fF): the strings' own channel capacitance would put a pole
* near 1 MHz in the CM loop; the bypass makes the sensing a capacitive divider there
XCbp  fop  cms  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCbn  fon  cms  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* error amplifier: 2 uA tail made of two NMOS units exactly as the sinks are (each two W=5 L=20 in
* series), so that it tracks the sinks over corners (a single L=20 device against the stacked diode did not); pair in
* weak inversion: its gm, through the one-unit mirror, sets the CM loop's crossing; the diode on the
* reference side is cmo (outputs up -> less top current: negative feedback)
XMct  ctl  vbn  cts  vss  sky130_fd_pr__nfet_01v8 w=5 l=20 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcts cts  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=20 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcs  cd1  cms  ctl  vss  sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcr  cmo  for  ctl  vss  sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcl1 cd1  cd1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcl2 cmo  cmo  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- estimated wire loads (cir/README.md, wire loads: 0.1 fF/um; a net inside the block 100 um) ----
* sp/sn, gp/gn and cmo/cmg are one net each in preamp (joined there): their load sits on one side
Cw_sp sp vss 10f
Cw_sn sn vss 10f
Cw_cmg cmg vss 10f
Cw_cd1 cd1 vss 10f
Cw_cms cms vss 10f
Cw_ctl ctl vss 10f
Cw_cts cts vss 10f
Cw_fn fn vss 10f
Cw_fns fns vss 10f
Cw_fon fon vss 10f
Cw_fop fop vss 10f
Cw_for for vss 10f
Cw_fp fp vss 10f
Cw_fps fps vss 10f
Cw_rn1 rn1 vss 10f
Cw_rn2 rn2 vss 10f
Cw_rnm1 rnm1 vss 10f
Cw_rnm2 rnm2 vss 10f
Cw_rnm3 rnm3 vss 10f
Cw_rp1 rp1 vss 10f
Cw_rp2 rp2 vss 10f
Cw_rpm1 rpm1 vss 10f
Cw_rpm2 rpm2 vss 10f
Cw_rpm3 rpm3 vss 10f
Cw_rsn rsn vss 10f
Cw_rsp rsp vss 10f
Cw_tail tail vss 10f
Cw_tpn tpn vss 10f
Cw_tpp tpp vss 10f
Cw_vbn vbn vss 10f
Cw_vbnc vbnc vss 10f
Cw_vbpc vbpc vss 10f
Cw_vbs vbs vss 10f
.ends preamp_open

.subckt preamp inp inn outp outn vcm ib vdd vss
Xo inp inn outp outn vcm ib vdd vss sp sn sp sn cm cm preamp_open
.ends preamp
