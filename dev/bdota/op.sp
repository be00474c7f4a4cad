bdota op: operating point at the common mode, outputs free (DM held by an inductor), loops joined;
* then the output CM over the proposed span vt_lo..vt_hi = 0.04..0.24 V, and the CM gain (CMFF + CMFB)
.param vt=0.15
Vdd vdd 0 {vdd}
* vcm per corner (cir/README): 0.90 tt, 0.70 ss_hot, 0.60 ss_cold, 1.12 ff_cold, 1.22 ff_hot
Bcm vcm 0 V = {vdd < 1.7 ? (temper > 30 ? 0.70 : 0.60) : (vdd > 1.9 ? (temper > 30 ? 1.22 : 1.12) : 0.90)}
Vtune vdd vtune {vt}
Iib ib 0 1u
Vip inp vcm dc 0 ac 1
Vin inn vcm dc 0 ac 1
Xdut inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd 0 bdota
Vj0 cmo vg 0
Vj1 ra1 vc1 0
Vj2 ra2 vc2 0
Vj3 ra3 vc3 0
Ldm outp outn 1e9
Clp outp 0 20p
Cln outn 0 20p
.control
set num_threads=1
op
let idd = -i(Vdd)*1e6
echo "idd_ua = $&idd"
let x = 1000*((v(outp)+v(outn))/2 - v(vcm))
echo "outcm_err_mv = $&x"
let x = 1000*(v(vdd) - 0.25 - v(xdut.bp))
echo "body_p_err_mv = $&x"
let x = 1000*(v(vdd) - 0.25 - v(xdut.bn))
echo "body_n_err_mv = $&x"
let x = 1000*(v(vtune) - v(xdut.d1))
echo "vsd1_err_mv = $&x"
let x = 1000*(v(vtune) - v(xdut.d2))
echo "vsd2_err_mv = $&x"
let x = 1000*(v(vtune) - v(xdut.d3))
echo "vsd3_err_mv = $&x"
let x = (@m.xdut.xm1a.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xm1b.msky130_fd_pr__pfet_01v8[id])*1e6
echo "i_m1_ua = $&x"
let x = (@m.xdut.xm2a.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xm2b.msky130_fd_pr__pfet_01v8[id])*1e6
echo "i_m2_ua = $&x"
let x = (@m.xdut.xm13.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xm14.msky130_fd_pr__pfet_01v8[id])*1e6
echo "i_cmff_ua = $&x"
let x = (@m.xdut.xup.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xun.msky130_fd_pr__pfet_01v8[id])*1e6
echo "i_ls_ua = $&x"
let x = (@m.xdut.xr1.xa5.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xr1.xa6.msky130_fd_pr__pfet_01v8[id])*1e6
echo "i_ra1_ua = $&x"
let x = (@m.xdut.xr3.xa5.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xr3.xa6.msky130_fd_pr__pfet_01v8[id])*1e6
echo "i_ra3_ua = $&x"
let x = (@m.xdut.xm34.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm28.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm30a.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm30b.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm30c.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm29.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm31a.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm31b.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm31c.msky130_fd_pr__nfet_01v8[id])*1e6
echo "i_cmfb_ua = $&x"
let x = (@m.xdut.xb1.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xb3.msky130_fd_pr__nfet_01v8[id])*1e6
echo "i_bias_ua = $&x"
let x = v(vg)
echo "vg_v = $&x"
let x = v(xdut.vgf)
echo "vgf_v = $&x"
let x = v(ra1)
echo "vc1_v = $&x"
let x = v(xdut.ncm)
echo "ncm_v = $&x"
let x = v(xdut.t1)
echo "sink_mid_v = $&x"
let x = v(vdd) - v(xdut.s1r)
echo "cmfb_sense_vsd_v = $&x"
let x = v(vdd) - v(xdut.xr1.fa)
echo "ra_fold_vsd_v = $&x"
let x = v(vdd) - v(ib)
echo "ib_vsg_v = $&x"
* CM input to output with the CMFB closed (both inputs driven by 1 V ac)
ac dec 1 10 10
let acm = db((v(outp)+v(outn))/2)
echo "cm_gain_db = $&acm"
let y = db(v(outp)-v(outn))
echo "cm_to_dm_db = $&y"
* output CM over the span: each point must stay within 50 mV of vcm
set worstv = 0
foreach tag 40 65 90 115 140 165 190 215 240
  let vtk = $tag/1000
  alter Vtune dc = vtk
  op
  let e = 1000*((v(outp)+v(outn))/2 - v(vcm))
  echo "outcm_err_mv_vt$tag = $&e"
  let ae = abs(e)
  if ae > $worstv
    set worstv = "$&ae"
  end
  let ii = -i(Vdd)*1e6
  echo "idd_ua_vt$tag = $&ii"
  let m3 = v(xdut.d1) - v(outp)
  echo "m3_vsd_v_vt$tag = $&m3"
end
echo "outcm_err_span_max_mv = $worstv"
.endc
.end
