* preamp operating point: currents, output CM against vcm, headroom
.include $ROOT/dev/preamp/common.inc
Vdd vdd 0 {vdd}
Vep ep 0 0
Ven en 0 0
Rsp ep inp 10k
Rsn en inn 10k
Xdut inp inn outp outn vcm ib vdd 0 preamp
.control
set num_threads=1
op
let idd = -i(Vdd)*1e6
let iblk = idd - 0.5
echo "idd_total_ua = $&idd"
echo "vcm_v = $&v(vcm)"
let ocm = ((v(outp)+v(outn))/2 - v(vcm))*1000
let vos = (v(outp)-v(outn))*1000
echo "ocm_err_mv = $&ocm"
echo "vout_diff_mv = $&vos"
echo "v_tail = $&v(xdut.xo.tail)"
echo "v_fp = $&v(xdut.xo.fp)"
echo "v_tpp = $&v(xdut.xo.tpp)"
echo "v_sp = $&v(xdut.sp)"
echo "v_ib = $&v(ib)"
echo "v_cmg = $&v(xdut.cm)"
echo "v_cms = $&v(xdut.xo.cms)"
echo "v_for = $&v(xdut.xo.for)"
echo "v_vbnc = $&v(xdut.xo.vbnc)"
echo "v_vbpc = $&v(xdut.xo.vbpc)"
let gmi = @m.xdut.xo.xmip.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let idi = @m.xdut.xo.xmip.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let cgi = @m.xdut.xo.xmip.msky130_fd_pr__pfet_01v8_lvt[cgg]*1e15
let gms = @m.xdut.xo.xmsp.msky130_fd_pr__nfet_01v8[gm]*1e6
let ids = @m.xdut.xo.xmsp.msky130_fd_pr__nfet_01v8[id]*1e6
let vdss = @m.xdut.xo.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let gmt = @m.xdut.xo.xmcpp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let gmtc = @m.xdut.xo.xmtcp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let idtc = @m.xdut.xo.xmtcp.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
echo "id_in_ua = $&idi"
echo "gm_in_us = $&gmi"
echo "cgg_in_ff = $&cgi"
echo "id_sink_ua = $&ids"
echo "gm_sink_us = $&gms"
echo "vdsat_sink_v = $&vdss"
echo "gm_pcasc_us = $&gmt"
echo "gm_topcm_us = $&gmtc"
echo "id_topcm_ua = $&idtc"
let ib1 = @m.xdut.xo.xmb1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
echo "id_mb1_ua = $&ib1"
let itl = @m.xdut.xo.xmt.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
echo "id_tail_ua = $&itl"
.endc
.end
