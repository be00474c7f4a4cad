bdota small: gm, output conductance go, DC gain gm/go, pin capacitances and CM transconductance,
* outputs held at vcm by sources; at vt_lo, mid and vt_hi
Vdd vdd 0 {vdd}
Bcm vcm 0 V = {vdd < 1.7 ? (temper > 30 ? 0.70 : 0.60) : (vdd > 1.9 ? (temper > 30 ? 1.22 : 1.12) : 0.90)}
Vtune vdd vtune 0.14
Iib ib 0 1u
Vip inp vcm dc 0 ac 0
Vin inn vcm dc 0 ac 0
Xdut inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd 0 bdota
Vj0 cmo vg 0
Vj1 ra1 vc1 0
Vj2 ra2 vc2 0
Vj3 ra3 vc3 0
Vop outp vcm dc 0 ac 0
Von outn vcm dc 0 ac 0
.control
set num_threads=1
foreach tag 40 140 240
  let vtk = $tag/1000
  alter Vtune dc = vtk
  * DM input: gm and input capacitance
  alter Vip acmag = 0.5
  alter Vin acmag = 0.5
  alter @Vin[acphase] = 180
  alter Vop acmag = 0
  alter Von acmag = 0
  ac dec 1 10 100k
  let io = i(Vop)
  let ii = i(Vip)
  let gm = 2*real(io[0])*1e6
  let cin = -imag(ii[4])/(2*pi*1e5)/0.5*1e15
  set sgm = "$&gm"
  set scin = "$&cin"
  * DM output drive: go and output capacitance
  alter Vip acmag = 0
  alter Vin acmag = 0
  alter Vop acmag = 0.5
  alter Von acmag = 0.5
  alter @Von[acphase] = 180
  ac dec 1 10 100k
  let io = i(Vop)
  let go = -2*real(io[0])*1e9
  let cout = -2*imag(io[4])/(2*pi*1e5)*1e15
  let adc = 20*log10($sgm*1e3/go)
  set sgo = "$&go"
  set scout = "$&cout"
  set sadc = "$&adc"
  * CM input, outputs held: CM transconductance left by the CMFF
  alter Vip acmag = 1
  alter Vin acmag = 1
  alter @Vin[acphase] = 0
  alter Vop acmag = 0
  alter Von acmag = 0
  alter @Von[acphase] = 0
  ac dec 1 10 100k
  let io = i(Vop)
  let gcm = abs(io[0])*1e9
  let rej = 20*log10($sgm*1e3/gcm)
  echo "gm_us_vt$tag = $sgm"
  echo "go_ns_vt$tag = $sgo"
  echo "adc_db_vt$tag = $sadc"
  echo "cin_ff_vt$tag = $scin"
  echo "cout_ff_vt$tag = $scout"
  echo "gcm_ns_vt$tag = $&gcm"
  echo "cmff_rej_db_vt$tag = $&rej"
end
.endc
.end
