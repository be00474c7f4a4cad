dac_settle: tune_dac's vtr after a code change of one LSB (at the mid-code carry) and of 256 codes
* Method: the bits are PWL sources (0/vdd, 2 ns edges) stepping the code 255 -> 256 -> 255 -> 128 ->
* 384 -> 128, 60 us a code; ib is an ideal 1.0 uA sink; vtr carries 10 pF to vdd, 10 pF to vss (the
* five bdota's gates) and 100 fF of route. The LSB is (v(384) - v(128))/256 at the ends of those
* segments; a code's settling time is the last time |v(vtr) - its final value| exceeds 0.5 LSB, from the
* code change; its peak is the largest deviation from the final value, in LSB (for 1-LSB steps: the
* step plus any glitch).
Vdd vdd 0 {vdd}
Iib ib 0 1u
Vb0 b0 0 pwl(0 {1*vdd} 10u {1*vdd} 10.002u {0*vdd} 70u {0*vdd} 70.002u {1*vdd} 130u {1*vdd} 130.002u {0*vdd})
Vb1 b1 0 pwl(0 {1*vdd} 10u {1*vdd} 10.002u {0*vdd} 70u {0*vdd} 70.002u {1*vdd} 130u {1*vdd} 130.002u {0*vdd})
Vb2 b2 0 pwl(0 {1*vdd} 10u {1*vdd} 10.002u {0*vdd} 70u {0*vdd} 70.002u {1*vdd} 130u {1*vdd} 130.002u {0*vdd})
Vb3 b3 0 pwl(0 {1*vdd} 10u {1*vdd} 10.002u {0*vdd} 70u {0*vdd} 70.002u {1*vdd} 130u {1*vdd} 130.002u {0*vdd})
Vb4 b4 0 pwl(0 {1*vdd} 10u {1*vdd} 10.002u {0*vdd} 70u {0*vdd} 70.002u {1*vdd} 130u {1*vdd} 130.002u {0*vdd})
Vb5 b5 0 pwl(0 {1*vdd} 10u {1*vdd} 10.002u {0*vdd} 70u {0*vdd} 70.002u {1*vdd} 130u {1*vdd} 130.002u {0*vdd})
Vb6 b6 0 pwl(0 {1*vdd} 10u {1*vdd} 10.002u {0*vdd} 70u {0*vdd} 70.002u {1*vdd} 130u {1*vdd} 130.002u {0*vdd})
Vb7 b7 0 pwl(0 {1*vdd} 10u {1*vdd} 10.002u {0*vdd} 70u {0*vdd} 70.002u {1*vdd})
Vb8 b8 0 pwl(0 {0*vdd} 10u {0*vdd} 10.002u {1*vdd} 70u {1*vdd} 70.002u {0*vdd} 190u {0*vdd} 190.002u {1*vdd} 250u {1*vdd} 250.002u {0*vdd})
Xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 vtr ib vdd 0 tune_dac
Cl1 vtr vdd 10p
Cl2 vtr 0 10p
Cw_vtr vtr 0 100f
.control
set num_threads=1
tran 10n 310u
meas tran va find v(vtr) at=189.95u
meas tran vb find v(vtr) at=249.95u
let lsb = abs(va - vb)/256
let hl = lsb/2
let lsb_mv = 1e3*lsb
echo "lsb_mv = $&lsb_mv"
meas tran vf0 find v(vtr) at=69.95u
let e0 = abs(v(vtr) - vf0)
let m0 = (e0 gt hl)*(time gt 10u)*(time lt 69.95u)
let ts0 = 1e6*(vecmax(m0*time) - 10u)
let pk0 = vecmax(e0*(time gt 10u)*(time lt 69.95u))/lsb
echo "settle_us_255_to_256 = $&ts0"
echo "peak_lsb_255_to_256 = $&pk0"
meas tran vf1 find v(vtr) at=129.95u
let e1 = abs(v(vtr) - vf1)
let m1 = (e1 gt hl)*(time gt 70u)*(time lt 129.95u)
let ts1 = 1e6*(vecmax(m1*time) - 70u)
let pk1 = vecmax(e1*(time gt 70u)*(time lt 129.95u))/lsb
echo "settle_us_256_to_255 = $&ts1"
echo "peak_lsb_256_to_255 = $&pk1"
meas tran vf2 find v(vtr) at=189.95u
let e2 = abs(v(vtr) - vf2)
let m2 = (e2 gt hl)*(time gt 130u)*(time lt 189.95u)
let ts2 = 1e6*(vecmax(m2*time) - 130u)
let pk2 = vecmax(e2*(time gt 130u)*(time lt 189.95u))/lsb
echo "settle_us_255_to_128 = $&ts2"
echo "peak_lsb_255_to_128 = $&pk2"
meas tran vf3 find v(vtr) at=249.95u
let e3 = abs(v(vtr) - vf3)
let m3 = (e3 gt hl)*(time gt 190u)*(time lt 249.95u)
let ts3 = 1e6*(vecmax(m3*time) - 190u)
let pk3 = vecmax(e3*(time gt 190u)*(time lt 249.95u))/lsb
echo "settle_us_128_to_384 = $&ts3"
echo "peak_lsb_128_to_384 = $&pk3"
meas tran vf4 find v(vtr) at=309.95u
let e4 = abs(v(vtr) - vf4)
let m4 = (e4 gt hl)*(time gt 250u)*(time lt 309.95u)
let ts4 = 1e6*(vecmax(m4*time) - 250u)
let pk4 = vecmax(e4*(time gt 250u)*(time lt 309.95u))/lsb
echo "settle_us_384_to_128 = $&ts4"
echo "peak_lsb_384_to_128 = $&pk4"
.endc
.end
