stab: phase margins of every feedback loop, in place in the channel, worst over the tuning span
* Rows: pm_preamp (pm_preamp_deg), pm_preamp_cm (pm_preamp_cm_deg), pm_reg (pm_reg_deg, worst of the
* twelve regulation loops), pm_ota_cm (pm_ota_cm_deg, worst of the biquad's two common-mode loops),
* pm_bias (pm_bias_deg, the bias block's vb/vcm loop).
* The channel is built here from its blocks' open views (bias_open, preamp_open, biquad_open): each join
* that cir/bias.spice, cir/preamp.spice and cir/biquad.spice make is made here through a probe, so at DC
* every loop is closed as in the channel, with every load in place (design review R7, V3): the bias
* loop drives vcm with every gate that vcm feeds and the vcm route (cirtri_wires). A probe at a break
* between the return node r_L (an amplifier's output) and the forward node f_L (the gates it drives) is
* a 0 V source vx_L from a junction j_L to f_L, a source vy_L from j_L to r_L that carries the voltage
* injection, and a current source ii_L into j_L. Each loop gets two AC runs, one with each injection,
* and the loop gain is Middlebrook's combination of the two ratios, T = (Tv Ti - 1)/(Tv + Ti + 2) with
* Tv = -v(r_L)/v(f_L) and Ti = i(vy_L)/i(vx_L) (computed with both sides multiplied by i(vx_L), so that
* a gate side that takes no current gives T = Tv), which holds whatever the impedances either side of the
* break (voltage injection alone read the preamplifier's CMFB margin 5 deg high). The preamplifier's
* own loop is probed differentially at its input gates (f_pd_p/n, the OTA's gates; r_pd_p/n, the
* summing nodes). OTA 2's CMFB drives the gates of OTAs 1, 2 and 3 (as cir/biquad.spice does): one
* loop on n1. The bias loop breaks between o1 (r_bs, its amplifier's output with Cc) and the follower's
* gate (f_bs). Every loop is measured at vt_lo, at the 10 kHz setting and at vt_hi (the CMFB's loop gain
* rises with vt); each row takes the worst. The margin is read at the first falling unity crossing. A
* loop whose |T| never crosses 1 between 10 Hz and 100 MHz, or whose T at 10 Hz is not positive
* (positive feedback), fails the run; the crossings lie between 2.4 kHz (ss_hot) and
* 1.04 MHz (pc, ff_cold), over two decades inside either end (this bench at the five corners).
* Cost: the injections are switched with alter on the sources' AC magnitudes and vt with alter on Vtune,
* so the circuit is parsed once; each AC run still solves its own operating point, which the direct
* Newton iteration never reaches from its initial guess here (every analysis went on to gmin stepping at
* ff_hot and tt), so noopiter goes to gmin stepping at once (the same margins to 1e-4 deg at tt and
* ff_cold; 84 s against 94 s at tt).
.include $ROOT/cir/cirtri.spice
.include $ROOT/bench/lib/drive.spice
xbias iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd 0 r_bs f_bs bias_open
xpre elp eln pa_p pa_n vcm ib_pre vdd 0 r_pd_p r_pd_n f_pd_p f_pd_n r_pc f_pc preamp_open
xbq pa_p pa_n outp outn vtune vcm ib_f1 ib_f2 ib_f3 ib_f4 vdd 0
+ cmo_1 f_n1 r_1_1 f_1_1 r_2_1 f_2_1 r_3_1 f_3_1
+ r_n1 f_n1 r_1_2 f_1_2 r_2_2 f_2_2 r_3_2 f_3_2
+ cmo_3 f_n1 r_1_3 f_1_3 r_2_3 f_2_3 r_3_3 f_3_3
+ r_o4 f_o4 r_1_4 f_1_4 r_2_4 f_2_4 r_3_4 f_3_4 biquad_open
xw vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 pa_p pa_n 0 cirtri_wires
* probes: preamplifier's differential loop (two sides in antiphase)
vx_pd_p j_pd_p f_pd_p dc 0
vy_pd_p j_pd_p r_pd_p dc 0 ac 0
ii_pd_p 0 j_pd_p dc 0 ac 0
vx_pd_n j_pd_n f_pd_n dc 0
vy_pd_n j_pd_n r_pd_n dc 0 ac 0 180
ii_pd_n 0 j_pd_n dc 0 ac 0 180
* probe: the bias block's vb/vcm loop (bs), between the amplifier's output o1 (r_bs) and the follower's
* gate (f_bs)
vx_bs j_bs f_bs dc 0
vy_bs j_bs r_bs dc 0 ac 0
ii_bs 0 j_bs dc 0 ac 0
* probes: preamplifier CMFB (pc), n1 CM (n1), out CM (o4), regulation loop J of OTA K (J_K)
vx_pc j_pc f_pc dc 0
vy_pc j_pc r_pc dc 0 ac 0
ii_pc 0 j_pc dc 0 ac 0
vx_n1 j_n1 f_n1 dc 0
vy_n1 j_n1 r_n1 dc 0 ac 0
ii_n1 0 j_n1 dc 0 ac 0
vx_o4 j_o4 f_o4 dc 0
vy_o4 j_o4 r_o4 dc 0 ac 0
ii_o4 0 j_o4 dc 0 ac 0
vx_1_1 j_1_1 f_1_1 dc 0
vy_1_1 j_1_1 r_1_1 dc 0 ac 0
ii_1_1 0 j_1_1 dc 0 ac 0
vx_2_1 j_2_1 f_2_1 dc 0
vy_2_1 j_2_1 r_2_1 dc 0 ac 0
ii_2_1 0 j_2_1 dc 0 ac 0
vx_3_1 j_3_1 f_3_1 dc 0
vy_3_1 j_3_1 r_3_1 dc 0 ac 0
ii_3_1 0 j_3_1 dc 0 ac 0
vx_1_2 j_1_2 f_1_2 dc 0
vy_1_2 j_1_2 r_1_2 dc 0 ac 0
ii_1_2 0 j_1_2 dc 0 ac 0
vx_2_2 j_2_2 f_2_2 dc 0
vy_2_2 j_2_2 r_2_2 dc 0 ac 0
ii_2_2 0 j_2_2 dc 0 ac 0
vx_3_2 j_3_2 f_3_2 dc 0
vy_3_2 j_3_2 r_3_2 dc 0 ac 0
ii_3_2 0 j_3_2 dc 0 ac 0
vx_1_3 j_1_3 f_1_3 dc 0
vy_1_3 j_1_3 r_1_3 dc 0 ac 0
ii_1_3 0 j_1_3 dc 0 ac 0
vx_2_3 j_2_3 f_2_3 dc 0
vy_2_3 j_2_3 r_2_3 dc 0 ac 0
ii_2_3 0 j_2_3 dc 0 ac 0
vx_3_3 j_3_3 f_3_3 dc 0
vy_3_3 j_3_3 r_3_3 dc 0 ac 0
ii_3_3 0 j_3_3 dc 0 ac 0
vx_1_4 j_1_4 f_1_4 dc 0
vy_1_4 j_1_4 r_1_4 dc 0 ac 0
ii_1_4 0 j_1_4 dc 0 ac 0
vx_2_4 j_2_4 f_2_4 dc 0
vy_2_4 j_2_4 r_2_4 dc 0 ac 0
ii_2_4 0 j_2_4 dc 0 ac 0
vx_3_4 j_3_4 f_3_4 dc 0
vy_3_4 j_3_4 r_3_4 dc 0 ac 0
ii_3_4 0 j_3_4 dc 0 ac 0
.include $ROOT/bench/lib/fc10k.spice
.control
let st_pre = 999
let st_precm = 999
let st_reg = 999
let st_otacm = 999
let st_bias = 999
let st_pm = 0
let st_re0 = 0
let st_fx = 0
let st_ph = 0
let st_i = 0
let st_j = 0
let st_vt = 0
* no electrode drive; straight to gmin stepping for each operating point (see the header)
alter vdp acmag = 0
alter vdn acmag = 0
option noopiter
while st_i lt 3
  if st_i eq 0
    let st_vt = vt_lo
  end
  if st_i eq 1
    let st_vt = vt10
  end
  if st_i eq 2
    let st_vt = vt_hi
  end
  alter vtune dc = $&st_vt
  let st_j = 0
  foreach st_lp pd pc n1 o4 1_1 2_1 3_1 1_2 2_2 3_2 1_3 2_3 3_3 1_4 2_4 3_4 bs
    if st_j eq 0
      alter vy_pd_p acmag = 1
      alter vy_pd_n acmag = 1
    else
      alter vy_$st_lp acmag = 1
    end
    ac dec 20 10 1e8
    if st_j eq 0
      let st_tv = -(v(r_pd_p) - v(r_pd_n))/(v(f_pd_p) - v(f_pd_n))
    else
      let st_tv = -v(r_$st_lp)/v(f_$st_lp)
    end
    set st_p1 = $curplot
    if st_j eq 0
      alter vy_pd_p acmag = 0
      alter vy_pd_n acmag = 0
      alter ii_pd_p acmag = 1
      alter ii_pd_n acmag = 1
    else
      alter vy_$st_lp acmag = 0
      alter ii_$st_lp acmag = 1
    end
    ac dec 20 10 1e8
    if st_j eq 0
      let st_iy = i(vy_pd_p) - i(vy_pd_n)
      let st_ix = i(vx_pd_p) - i(vx_pd_n)
      alter ii_pd_p acmag = 0
      alter ii_pd_n acmag = 0
    else
      let st_iy = i(vy_$st_lp)
      let st_ix = i(vx_$st_lp)
      alter ii_$st_lp acmag = 0
    end
    let st_t = ({$st_p1}.st_tv*st_iy - st_ix)/({$st_p1}.st_tv*st_ix + st_iy + 2*st_ix)
    let st_m = mag(st_t)
    let st_p = cph(st_t)*180/pi
    let st_fx = -1
    meas ac st_fx when st_m=1 fall=1
    meas ac st_ph find st_p at=st_fx
    let st_re0 = real(st_t[0])
    let st_pm = 180 + st_ph
    destroy all
    echo "loop $st_lp at vt = $&st_vt V: crossing $&st_fx Hz, margin $&st_pm deg"
    if st_re0 le 0
      echo "ERROR: loop $st_lp has a low-frequency loop gain that is not positive"
    end
    if st_fx lt 0
      echo "ERROR: loop $st_lp never crosses unity gain"
    end
    if st_j eq 0
      if st_pm lt st_pre
        let st_pre = st_pm
      end
    end
    if st_j eq 1
      if st_pm lt st_precm
        let st_precm = st_pm
      end
    end
    if (st_j eq 2) | (st_j eq 3)
      if st_pm lt st_otacm
        let st_otacm = st_pm
      end
    end
    if (st_j gt 3) & (st_j lt 16)
      if st_pm lt st_reg
        let st_reg = st_pm
      end
    end
    if st_j eq 16
      if st_pm lt st_bias
        let st_bias = st_pm
      end
    end
    let st_j = st_j + 1
  end
  let st_i = st_i + 1
end
echo "pm_preamp_deg = $&st_pre"
echo "pm_preamp_cm_deg = $&st_precm"
echo "pm_reg_deg = $&st_reg"
echo "pm_ota_cm_deg = $&st_otacm"
echo "pm_bias_deg = $&st_bias"
.endc
.end
