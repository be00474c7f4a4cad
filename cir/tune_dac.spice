* tune_dac: nine-bit tuning DAC

.subckt tune_dac b0 b1 b2 b3 b4 b5 b6 b7 b8 vtr ib vdd vss

* bit 8: weight 256 LSB = 1360.255 um of body
XI1n8 bn8 b8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter, minimum: loads only the bridge
XI1p8 bn8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet for a balanced edge
XI2n8 bp8 bn8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter: b at the corner's supply
XI2p8 bp8 bn8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter
XSA8 da8 bn8 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path A switch, on at b=1: Ron << LSB not needed, only Ron(A) = Ron(B) (header)
XSB8 db8 bp8 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path B switch, on at b=0; same size, same source node as XSA
XRA8 da8 c8 vss sky130_fd_pr__res_high_po_5p73 l=1365.255 $ path A: base + weight
XRB8 db8 c8 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ path B: the base alone (its contacts cancel A's)
Cw_bn8 bn8 vss 10f
Cw_bp8 bp8 vss 10f
Cw_da8 da8 vss 10f
Cw_db8 db8 vss 10f
Cw_c8 c8 vss 10f
* bit 7: weight 128 LSB = 680.128 um of body
XI1n7 bn7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XI1p7 bn7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter
XI2n7 bp7 bn7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter
XI2p7 bp7 bn7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter
XSA7 da7 bn7 c8 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path A switch
XSB7 db7 bp7 c8 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path B switch, matched to XSA
XRA7 da7 c7 vss sky130_fd_pr__res_high_po_5p73 l=685.128 $ base + 128 LSB
XRB7 db7 c7 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ base
Cw_bn7 bn7 vss 10f
Cw_bp7 bp7 vss 10f
Cw_da7 da7 vss 10f
Cw_db7 db7 vss 10f
Cw_c7 c7 vss 10f
* bit 6: weight 64 LSB = 340.064 um of body
XI1n6 bn6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XI1p6 bn6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter
XI2n6 bp6 bn6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter
XI2p6 bp6 bn6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter
XSA6 da6 bn6 c7 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path A switch
XSB6 db6 bp6 c7 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path B switch, matched to XSA
XRA6 da6 c6 vss sky130_fd_pr__res_high_po_5p73 l=345.064 $ base + 64 LSB
XRB6 db6 c6 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ base
Cw_bn6 bn6 vss 10f
Cw_bp6 bp6 vss 10f
Cw_da6 da6 vss 10f
Cw_db6 db6 vss 10f
Cw_c6 c6 vss 10f
* bit 5: weight 32 LSB = 170.032 um of body
XI1n5 bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XI1p5 bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter
XI2n5 bp5 bn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter
XI2p5 bp5 bn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter
XSA5 da5 bn5 c6 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path A switch
XSB5 db5 bp5 c6 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path B switch, matched to XSA
XRA5 da5 c5 vss sky130_fd_pr__res_high_po_5p73 l=175.032 $ base + 32 LSB
XRB5 db5 c5 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ base
Cw_bn5 bn5 vss 10f
Cw_bp5 bp5 vss 10f
Cw_da5 da5 vss 10f
Cw_db5 db5 vss 10f
Cw_c5 c5 vss 10f
* bit 4: weight 16 LSB = 85.016 um of body
XI1n4 bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XI1p4 bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter
XI2n4 bp4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter
XI2p4 bp4 bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter
XSA4 da4 bn4 c5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path A switch
XSB4 db4 bp4 c5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path B switch, matched to XSA
XRA4 da4 c4 vss sky130_fd_pr__res_high_po_5p73 l=90.016 $ base + 16 LSB
XRB4 db4 c4 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ base
Cw_bn4 bn4 vss 10f
Cw_bp4 bp4 vss 10f
Cw_da4 da4 vss 10f
Cw_db4 db4 vss 10f
Cw_c4 c4 vss 10f
* bit 3: weight 8 LSB = 42.508 um of body
XI1n3 bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XI1p3 bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter
XI2n3 bp3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter
XI2p3 bp3 bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter
XSA3 da3 bn3 c4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path A switch
XSB3 db3 bp3 c4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path B switch, matched to XSA
XRA3 da3 c3 vss sky130_fd_pr__res_high_po_5p73 l=47.508 $ base + 8 LSB
XRB3 db3 c3 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ base
Cw_bn3 bn3 vss 10f
Cw_bp3 bp3 vss 10f
Cw_da3 da3 vss 10f
Cw_db3 db3 vss 10f
Cw_c3 c3 vss 10f
* bit 2: weight 4 LSB = 21.254 um of body
XI1n2 bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XI1p2 bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter
XI2n2 bp2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter
XI2p2 bp2 bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter
XSA2 da2 bn2 c3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path A switch
XSB2 db2 bp2 c3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path B switch, matched to XSA
XRA2 da2 c2 vss sky130_fd_pr__res_high_po_5p73 l=26.254 $ base + 4 LSB
XRB2 db2 c2 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ base
Cw_bn2 bn2 vss 10f
Cw_bp2 bp2 vss 10f
Cw_da2 da2 vss 10f
Cw_db2 db2 vss 10f
Cw_c2 c2 vss 10f
* bit 1: weight 2 LSB = 10.627 um of body
XI1n1 bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XI1p1 bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter
XI2n1 bp1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter
XI2p1 bp1 bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter
XSA1 da1 bn1 c2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path A switch
XSB1 db1 bp1 c2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path B switch, matched to XSA
XRA1 da1 c1 vss sky130_fd_pr__res_high_po_5p73 l=15.627 $ base + 2 LSB
XRB1 db1 c1 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ base
Cw_bn1 bn1 vss 10f
Cw_bp1 bp1 vss 10f
Cw_da1 da1 vss 10f
Cw_db1 db1 vss 10f
Cw_c1 c1 vss 10f
* bit 0: weight 1 LSB = 5.313 um of body
XI1n0 bn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XI1p0 bn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter
XI2n0 bp0 bn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter
XI2p0 bp0 bn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter
XSA0 da0 bn0 c1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path A switch
XSB0 db0 bp0 c1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ path B switch, matched to XSA
XRA0 da0 c0 vss sky130_fd_pr__res_high_po_5p73 l=10.313 $ base + 1 LSB
XRB0 db0 c0 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ base
Cw_bn0 bn0 vss 10f
Cw_bp0 bp0 vss 10f
Cw_da0 da0 vss 10f
Cw_db0 db0 vss 10f
Cw_c0 c0 vss 10f
* offset: the chain's resistance at code 0 beyond the nine cells' R_B + Ron; a narrower resistor (same
* layer, corner factor within 1% of the 5.73 um one) for area: only the offset, not a weight
XRF c0 vtr vss sky130_fd_pr__res_high_po_1p41 l=171 $ sets vt(code 0) near 50 mV at tt
* cascode into ib: lvt so that its drain, the ib pin, stays about vdd - 0.5 V at 1.62 V (the sink's
* compliance) while its own Vds = Vgs - vt keeps it saturated up to vt_hi; L=1 for its gain
XC  vtr vdd ib vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 2: weak inversion at 1 uA
.ends tune_dac
