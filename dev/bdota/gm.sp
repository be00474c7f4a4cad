bdota gm: I_outp = gm (v(inp)-v(inn))/2 with both outputs held at vcm, swept over vt = vdd - vtune
Vdd vdd 0 {vdd}
Bcm vcm 0 V = {vdd < 1.7 ? (temper > 30 ? 0.70 : 0.60) : (vdd > 1.9 ? (temper > 30 ? 1.22 : 1.12) : 0.90)}
Vtune vdd vtune 0.16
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
let vts = vector(9)
let vts[0] = 0.04
let vts[1] = 0.06
let vts[2] = 0.08
let vts[3] = 0.10
let vts[4] = 0.13
let vts[5] = 0.16
let vts[6] = 0.20
let vts[7] = 0.25
let vts[8] = 0.30
let k = 0
while k < 9
  let vtk = vts[k]
  alter Vtune dc = vtk
  ac lin 1 10 10
  let g = 2*real(i(Vop))
  let gn = -2*real(i(Von))
  let vtmv = floor(1000*vtk+0.5)
  set tag = $&vtmv
  let gu = g*1e6
  let gnu = gn*1e6
  echo "gm_us_vt$tag = $&gu"
  echo "gmn_us_vt$tag = $&gnu"
  op
  let ocm = 1000*((i(Vop)+i(Von))/2)*1e6
  let i1 = (@m.xdut.xm1a.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xm1b.msky130_fd_pr__pfet_01v8[id])*1e6
  echo "i1_ua_vt$tag = $&i1"
  let k = k + 1
end
.endc
.end
