bdota hd3: output current against differential input (outputs held at vcm), transfer curve and HD3
Vdd vdd 0 {vdd}
Bcm vcm 0 V = {vdd < 1.7 ? (temper > 30 ? 0.70 : 0.60) : (vdd > 1.9 ? (temper > 30 ? 1.22 : 1.12) : 0.90)}
Vtune vdd vtune 0.14
Iib ib 0 1u
* differential drive (dev-only controlled sources): v(inp) - v(inn) = v(dn)
Vd dn 0 dc 0 sin(0 0.25 1k)
Eip inp vcm dn 0 0.5
Ein inn vcm dn 0 -0.5
Xdut inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd 0 bdota
Vj0 cmo vg 0
Vj1 ra1 vc1 0
Vj2 ra2 vc2 0
Vj3 ra3 vc3 0
Vop outp vcm 0
Von outn vcm 0
.control
set num_threads=1
foreach tag 40 140 240
  let vtk = $tag/1000
  alter Vtune dc = vtk
  dc Vd -0.25 0.25 0.025
  let iod = (i(Vop) - i(Von))/2*1e6
  print v(dn) iod
  tran 2u 3m 1m
  linearize i(Vop) i(Von) v(vdd) v(vtune) v(xdut.bp) v(xdut.bn) v(xdut.d1) v(xdut.d2)
  let iod = (i(Vop) - i(Von))/2
  let w = 2*pi*1k
  let c1 = mean(iod*sin(w*time))
  let d1 = mean(iod*cos(w*time))
  let c2 = mean(iod*sin(2*w*time))
  let d2 = mean(iod*cos(2*w*time))
  let c3 = mean(iod*sin(3*w*time))
  let d3 = mean(iod*cos(3*w*time))
  let h1 = sqrt(c1^2+d1^2)
  let hd2 = 20*log10(sqrt(c2^2+d2^2)/h1)
  let hd3 = 20*log10(sqrt(c3^2+d3^2)/h1)
  let gmeff = 2*2*h1/0.25*1e6
  let vsbp = vecmax(v(vdd) - v(xdut.bp))
  let vsbn = vecmax(v(vdd) - v(xdut.bn))
  let vsb = vsbp
  if vsbn > vsbp
    let vsb = vsbn
  end
  let pu = vecmin(v(vdd) - v(xdut.bp))
  let pun = vecmin(v(vdd) - v(xdut.bn))
  if pun < pu
    let pu = pun
  end
  let dvsd = 1000*vecmax(abs(v(vtune) - v(xdut.d1)))
  echo "gm_us_vt$tag = $&gmeff"
  echo "hd2_db_vt$tag = $&hd2"
  echo "hd3_db_vt$tag = $&hd3"
  echo "vsb_max_v_vt$tag = $&vsb"
  echo "pullup_vsd_min_v_vt$tag = $&pu"
  echo "d1_dev_mv_vt$tag = $&dvsd"
end
.endc
.end
