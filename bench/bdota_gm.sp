bdota_gm: short-circuit transconductance of bdota alone at the top of the tuning span (vt_hi)
* Row: bdota_gm (gm_us >= 1.98 uS at every corner). I_outp = gm (v(inp) - v(inn))/2 with both
* outputs held at vcm by sources; gm = 2 I(Vop) for a unit differential input (ac).
* Bias as in the channel: ib sinks 1.0 uA to vss; vcm is the channel's output common mode at each
* corner, read from a table (0.902 tt, 0.705 ss_hot, 0.609 ss_cold, 1.119 ff_cold, 1.216 ff_hot V),
* told apart by supply and temperature. vtune = vdd - vt_hi. Loop-break pairs joined by 0 V sources,
* as the biquad joins them.
* Limit: 10 kHz needs gm = 1.78 uS with C1 = 20 pF, C2 = 40 pF per side at nominal caps; at the
* cap-high corner (about +11% MIM) it needs 1.78 * 1.11 = 1.98 uS, which vt_hi must reach.
Vdd vdd 0 {vdd}
Bcm vcm 0 V = {vdd < 1.7 ? (temper > 30 ? 0.705 : 0.609) : (vdd > 1.9 ? (temper > 30 ? 1.216 : 1.119) : 0.902)}
Vtune vdd vtune {vt_hi}
Iib ib 0 1u
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5
Xdut inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd 0 bdota
Vj0 cmo vg 0
Vj1 ra1 vc1 0
Vj2 ra2 vc2 0
Vj3 ra3 vc3 0
* outputs held at vcm; I(Vop) is the current the OTA pushes into outp
Vop outp vcm 0
Von outn vcm 0
.control
set num_threads=1
ac lin 1 10 10
let gm_us = 2*real(i(Vop))*1e6
let gmn_us = -2*real(i(Von))*1e6
echo "gm_us = $&gm_us"
echo "gmn_us = $&gmn_us"
.endc
.end
