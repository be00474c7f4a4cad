* tune_sc: auto-mode switched-capacitor measurement cell

* logic gates
.subckt tsc_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for about equal edges
.ends tsc_inv

* driver inverter: switch gates and rep_on
.subckt tsc_invd a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~2.4x minimum: sub-ns edges into ~50 fF
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS
.ends tsc_invd

* slow-input inverter for RC and current ramps
.subckt tsc_invs a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crossover a few uA at most
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS
.ends tsc_invs

.subckt tsc_nor2 a b y vdd vss
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair: 2x the inverter's PMOS
XP2 y b m   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel: minimum
XN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel: minimum
.ends tsc_nor2

.subckt tsc_nand2 a b y vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel: as the inverter
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel
XN1 y a m   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair: 2x minimum
XN2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
.ends tsc_nand2

.subckt tune_sc sc_clk chop dvinv rep_en rst_int park rinp rinn routp routn intp intn rep_on vcm ib vdd vss

* buffer the digital inputs
Xick1 sc_clk ckb vdd vss tsc_inv
Xick2 ckb    ck  vdd vss tsc_inv
Xich1 chop   chb vdd vss tsc_inv
Xich2 chb    ch  vdd vss tsc_inv
Xidv1 dvinv  dib vdd vss tsc_inv
Xidv2 dib    di  vdd vss tsc_inv
Xire1 rep_en reb vdd vss tsc_inv
Xire2 reb    re  vdd vss tsc_inv
Xirs1 rst_int rsb vdd vss tsc_inv
Xirs2 rsb    rs  vdd vss tsc_inv
Xipk1 park   pkb vdd vss tsc_inv
Xipk2 pkb    pk  vdd vss tsc_inv

* generate non-overlapping phases (ph1 while sc_clk is high)
Xnl1 ckb d2 n1 vdd vss tsc_nor2
Xnb1 n1  a1 vdd vss tsc_inv
Xph1 a1  ph1 vdd vss tsc_invd
Xnl2 ck  d1 n2 vdd vss tsc_nor2
Xnb2 n2  a2 vdd vss tsc_inv
Xph2 a2  ph2 vdd vss tsc_invd
XRd1 ph1 r1 vss sky130_fd_pr__res_high_po_0p35 l=44 $ 50 kOhm: with XCd1 the gap's RC
XCd1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10       $ 0.21 pF: tau 10 ns, a gap of ~10 ns plus the gates
Xdl1a r1 d1b vdd vss tsc_invs
Xdl1b d1b d1 vdd vss tsc_inv
XRd2 ph2 r2 vss sky130_fd_pr__res_high_po_0p35 l=44 $ as XRd1
XCd2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10       $ as XCd1
Xdl2a r2 d2b vdd vss tsc_invs
Xdl2b d2b d2 vdd vss tsc_inv

* bias from ib, cut asleep
XMib pb  pb      vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ib diode; unit W=5 L=4 = 0.25 uA, moderate inversion
XSib pb  rep_on  ib  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch: opens the bias sink's path asleep
XPib pb  rep_on  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up asleep: mirrors off

* copy vcm to vcmc
* The follower keeps the SC's charge kicks off the channel's vcm. Asleep XSvc holds vcmc at vcm instead.
XMbt bt   pb   vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tail 1.0 uA (4 units)
XMb1 bd   vcm  bt  bt  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input (vcm); lvt in its own well: leaves the tail its Vsd at every corner
XMb2 vcmc vcmc bt  bt  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feedback input, matched to XMb1
XMb3 bd   bd   vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode; long L: its Vds differs from XMb4's
XMb4 vcmc bd   vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
XCvc vcmc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, one of two: dominant pole; holds vcmc against Cs's CM kicks
XCvc2 vcmc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, two of two
XSvc vcmc rdb vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ asleep and until ready: holds vcmc and the dv pair at vcm

* dv pair about vcmc
XMdvp dvp pb  vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.75 uA into dvp (3 units)
XRdp  dvp vcmc vss sky130_fd_pr__res_high_po_0p35 l=44 $ 50 kOhm: tau with the 22 pF pair ~1.8 us, settles in ~10 us after a wake
XRdn  vcmc dvn vss sky130_fd_pr__res_high_po_0p35 l=44 $ 50 kOhm, matched to XRdp
XMdvq ndv pb  vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.75 uA into the NMOS diode
XMnvd ndv ndv vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS diode; the P/N mismatch current (a few %) goes to the vcmc buffer
XMnv  dvn ndv vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 uA out of dvn
* 22 pF across the pair, half each way round so that both sides carry the same bottom-plate parasitic
XCdv1  dvp dvn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dv reservoir 1 of 12 (30 x 30: the generator's largest square)
XCdv2  dvn dvp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 2 of 12
XCdv3  dvp dvn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3 of 12
XCdv4  dvn dvp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 of 12
XCdv5  dvp dvn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 5 of 12
XCdv6  dvn dvp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 6 of 12
XCdv7  dvp dvn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7 of 12
XCdv8  dvn dvp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8 of 12
XCdv9  dvp dvn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 9 of 12
XCdv10 dvn dvp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 of 12
XCdv11 dvp dvn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 11 of 12
XCdv12 dvn dvp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 12 of 12

* invert dv for Cs (sp/sn) and the replica (rp/rn) alike
* Analog switches are nfet_01v8_lvt: a regular nfet's body effect leaves it far too resistive at the high vcm.
XSd1 sp dib dvp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dvinv=0: sp=dvp; W=1 as the Cs switch it is in series with
XSd2 sn dib dvn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dvinv=0: sn=dvn
XSd3 sp di  dvn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dvinv=1: sp=dvn
XSd4 sn di  dvp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dvinv=1: sn=dvp

* The replica's path leaves dvp/dvn apart from Cs's, so it does not see the dips at sp/sn.
XSa1 rp dib dvp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dvinv=0: rp=dvp; gates only: minimum
XSa2 rn dib dvn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dvinv=0: rn=dvn
XSa3 rp di  dvn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dvinv=1: rp=dvn
XSa4 rn di  dvp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dvinv=1: rn=dvp
* chop the replica's inputs, held open until ready
Xcq0 ch  rdb cq0 vdd vss tsc_nor2
Xcq1 chb rdb cq1 vdd vss tsc_nor2
XSc1 rinp cq0 rp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chop=0: rinp=rp
XSc2 rinn cq0 rn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chop=0: rinn=rn
XSc3 rinp cq1 rn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chop=1: rinp=rn
XSc4 rinn cq1 rp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chop=1: rinn=rp
* Hold the replica's inputs at vdd until ready. Its level shifters would otherwise pull the bodies down
* while the replica's own bias is still starting.
XHp rinp rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gates only: minimum
XHn rinn rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XHp
* chop the replica's outputs, all open while parked
* Parked at the chop swap, the replica settles into its own short while neither it nor Cs reaches the
* integrator, so the swap costs no charge (design review W3: dv settled after each chop).
* Transmission gates: NMOS alone open when the virtual grounds' CM rises.
Xpg0 ch  pk g0 vdd vss tsc_nor2
Xpg0b g0 g0b vdd vss tsc_inv
Xpg1 chb pk g1 vdd vss tsc_nor2
Xpg1b g1 g1b vdd vss tsc_inv
XSo1 routp g0 vgp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chop=0: outp->vgp
XSo1p routp g0b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS half
XSo2 routn g0 vgn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chop=0: outn->vgn
XSo2p routn g0b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS half
XSo3 routp g1 vgn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chop=1: outp->vgn
XSo3p routp g1b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS half
XSo4 routn g1 vgp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chop=1: outn->vgp
XSo4p routn g1b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS half
XSpk routp pk routn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park short; tens of nA
XSpkp routp pkb routn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS half

* Cs per side: top on sp/sn in phase 1, on the opposite virtual ground in phase 2
XCsp csp vcmc sky130_fd_pr__cap_mim_m3_1 w=30 l=29.32 $ Cs = 1.777 pF: 2 pi sqrt(20 p x 40 p)/100, fc = fclk/100 (W6)
XCsn csn vcmc sky130_fd_pr__cap_mim_m3_1 w=30 l=29.32 $ Cs, n side
XS1p csp ph1 sp  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1: settles Cs well within a phase; small injection
XS2p csp ph2 vgn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1p
XS1n csn ph1 sn  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1p
XS2n csn ph2 vgp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1p

* integrator
XCia vgp intn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Ci = 0.985 pF: mV at the comparator for half a DAC step; top plate on the virtual ground
XCib vgn intp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Ci, n side
* Load the virtual grounds' CM. The replica's CMFB was drawn for the filter's capacitors, and with Ci
* and Cs alone its output CM rings for microseconds after every step of its bodies.
XCga vgp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, one of two per side
XCgb vgp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ two of two
XCgc vgn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCga
XCgd vgn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCgb
* chopped amplifier, one stage, PMOS inputs, CMFB on the loads
* Its gm sets the virtual grounds' error 2 I/gm under the replica's steady current I, which Cs then
* counts as dv: the input pair runs at 8 uA a side to keep that error small.
XMt  it   pb   vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=4 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ tail 16 uA (64 units)
XM1  oa   ga   it  it  sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 8 uA; L=2 for gain; lvt in its own well: a regular pfet is off with its gate at vcm
XM2  ob   gb   it  it  sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to XM1
XM3  oa   vcf  vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ load 8 uA: 4x the CMFB diode XMcd
XM4  ob   vcf  vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ load, matched to XM3
* chop the amplifier's inputs and outputs together, so its loop stays negative
XSi1 ga chb vgp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1: its pole stays above the loop's crossover
XSi1p ga ch vgp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half
XSi2 gb chb vgn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSi1
XSi2p gb ch vgn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSi1p
XSi3 ga ch  vgn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSi1
XSi3p ga chb vgn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSi1p
XSi4 gb ch  vgp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSi1
XSi4p gb chb vgp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSi1p
XSon1 intn chb oa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output TG, NMOS half
XSop1 intn ch  oa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half: conducts where the NMOS half fails (high outputs)
XSon2 intp chb ob vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSon1
XSop2 intp ch  ob vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSop1
XSon3 intp ch  oa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSon1
XSop3 intp chb oa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSop1
XSon4 intn ch  ob vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSon1
XSop4 intn chb ob vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSop1
* CMFB: intp and intn each against vcmc, after the output chopper
XMct1 ct1 pb   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ CMFB tail 2 uA (8 units)
XMc1  cx  intp ct1 ct1 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ senses intp; lvt, own well, as XM1
XMc2  vcf vcmc ct1 ct1 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference vcmc
XMct2 ct2 pb   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ CMFB tail 2 uA (8 units)
XMc3  cx  intn ct2 ct2 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ senses intn
XMc4  vcf vcmc ct2 ct2 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference vcmc
XMcd  vcf vcf  vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ loads' diode, 2 uA
XMcx  cx  cx   vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dummy diode: the sense sides see the same Vds as the reference sides
* reset: differential shorts only, so each CM keeps its own loop
XRg  vgp  rs   vgn  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W=4: the replica's current through it leaves little across Ci at release
XRon intp rs   intn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output short, NMOS half
XRop intp rsb  intn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half: outputs may rest near vdd after a large error

* clock-loss one-shot and rep_on
XMoa ta  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp 0.05 uA (1/20 of the diode)
XMob tb  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMoa
XCta ta  vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF: timeout ~10 us, past a strobe gap at 0.5 MHz
XCtb tb  vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ as XCta
XDa1 ta  ck  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears ta while sc_clk is high
XDa2 ta  reb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ta low asleep
XDb1 tb  ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears tb while sc_clk is low
XDb2 tb  reb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds tb low asleep
Xtda ta  tab vdd vss tsc_invs
Xtdb tb  tbb vdd vss tsc_invs
Xtos tab tbb tos vdd vss tsc_nand2
* latch: set by a timeout, cleared while rep_en is low
Xlq  reb qb  q  vdd vss tsc_nor2
Xlqb tos q   qb vdd vss tsc_nor2
Xon  reb q   xon vdd vss tsc_nor2
Xonb xon xonb vdd vss tsc_inv
Xono xonb rep_on vdd vss tsc_invd

* delay ready until a ramp after this cell's bias is up
XMrd rd  pb   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp 0.05 uA, as XMoa
XCrd rd  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.985 pF: ramp time past the replica's bias start
XDrd rd  xonb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the ramp asleep
Xrd1 rd  rdb vdd vss tsc_invs
Xrd2 rdb rdy vdd vss tsc_inv

* wire loads: 10 fF a net
Cw_ckb ckb vss 10f
Cw_ck ck vss 10f
Cw_chb chb vss 10f
Cw_ch ch vss 10f
Cw_dib dib vss 10f
Cw_di di vss 10f
Cw_reb reb vss 10f
Cw_re re vss 10f
Cw_rsb rsb vss 10f
Cw_rs rs vss 10f
Cw_n1 n1 vss 10f
Cw_a1 a1 vss 10f
Cw_ph1 ph1 vss 10f
Cw_n2 n2 vss 10f
Cw_a2 a2 vss 10f
Cw_ph2 ph2 vss 10f
Cw_r1 r1 vss 10f
Cw_d1b d1b vss 10f
Cw_d1 d1 vss 10f
Cw_r2 r2 vss 10f
Cw_d2b d2b vss 10f
Cw_d2 d2 vss 10f
Cw_pb pb vss 10f
Cw_bt bt vss 10f
Cw_bd bd vss 10f
Cw_vcmc vcmc vss 10f
Cw_dvp dvp vss 10f
Cw_dvn dvn vss 10f
Cw_ndv ndv vss 10f
Cw_sp sp vss 10f
Cw_sn sn vss 10f
Cw_csp csp vss 10f
Cw_csn csn vss 10f
Cw_vgp vgp vss 10f
Cw_vgn vgn vss 10f
Cw_it it vss 10f
Cw_rp rp vss 10f
Cw_rn rn vss 10f
Cw_ga ga vss 10f
Cw_gb gb vss 10f
Cw_oa oa vss 10f
Cw_ob ob vss 10f
Cw_vcf vcf vss 10f
Cw_cx cx vss 10f
Cw_ct1 ct1 vss 10f
Cw_ct2 ct2 vss 10f
Cw_ta ta vss 10f
Cw_tb tb vss 10f
Cw_tab tab vss 10f
Cw_tbb tbb vss 10f
Cw_tos tos vss 10f
Cw_q q vss 10f
Cw_qb qb vss 10f
Cw_xon xon vss 10f
Cw_xonb xonb vss 10f
Cw_rd rd vss 10f
Cw_rdb rdb vss 10f
Cw_rdy rdy vss 10f
Cw_cq0 cq0 vss 10f
Cw_cq1 cq1 vss 10f
Cw_pkb pkb vss 10f
Cw_pk pk vss 10f
Cw_g0 g0 vss 10f
Cw_g0b g0b vss 10f
Cw_g1 g1 vss 10f
Cw_g1b g1b vss 10f
.ends tune_sc
