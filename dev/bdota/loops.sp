bdota loops: loop gain at each break pair, 20 pF per output, inputs at vcm, DM held at DC by an inductor
Vdd vdd 0 {vdd}
Bcm vcm 0 V = {vdd < 1.7 ? (temper > 30 ? 0.70 : 0.60) : (vdd > 1.9 ? (temper > 30 ? 1.22 : 1.12) : 0.90)}
Vtune vdd vtune 0.15
Iib ib 0 1u
Vip inp vcm 0
Vin inn vcm 0
Xdut inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd 0 bdota
* injection in series at each break pair: v(source side) - v(gate side) = ac
Vj0 cmo vg dc 0 ac 0
Vj1 ra1 vc1 dc 0 ac 0
Vj2 ra2 vc2 dc 0 ac 0
Vj3 ra3 vc3 dc 0 ac 0
Ldm outp outn 1e9
Clp outp 0 20p
Cln outn 0 20p
.control
set num_threads=1
set sep = "_vt"
foreach tag 40 150 240
let vtk = $tag/1000
alter Vtune dc = vtk
op
foreach lp 0 1 2 3
  alter Vj0 acmag = 0
  alter Vj1 acmag = 0
  alter Vj2 acmag = 0
  alter Vj3 acmag = 0
  alter Vj$lp acmag = 1
  ac dec 40 10 1g
  if $lp = 0
    let t = -v(cmo)/v(vg)
  else
    let t = -v(ra$lp)/v(vc$lp)
  end
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let t0 = tdb[0]
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let pm = 180 + phu
  let ugk = ugf/1e3
  echo "dc_db_loop$lp$sep$tag = $&t0"
  echo "ugf_khz_loop$lp$sep$tag = $&ugk"
  echo "pm_deg_loop$lp$sep$tag = $&pm"
end
end
.endc
.end
