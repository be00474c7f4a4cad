// Self-checking Icarus bench of the channel's model (model/cirtri.sv), and its measurements for the
// model bench and the records (model/README.md).
//
//   vvp tb_cirtri.vvp +cirtri_params=FILE [+mode=check|fc|thd|noise]
//
// check (default): against the parameters it is given, at their three vt points,
//   - interpolation: the model's gm, go, ... at vt_i equal the file's (the quadratic is exact there);
//   - gain: the model's |H| at 1 kHz, measured by a sine, against the continuous equations' |H|
//     (model/cirtri.sv's header) at 1 kHz, within 0.01 dB;
//   - fc: the model's -3 dB frequency (3 dB below its 1 kHz gain), found by sines, against that of the
//     continuous equations, within 0.1% (the discretisation's own error);
//   - HD3: the third harmonic of the output at 1 kHz, 0.5 Vpp differential out, at vt_2, against the
//     first-order (Volterra) solution of the same equations with each OTA's cubic and common-mode terms, as a complex
//     ratio to the fundamental, within 5% of it (a wrong sign or factor in a3 fails);
//   - noise: the density of the model's input-referred noise (Welch, Hann, 40 segments of 10 ms) in
//     four bands from 300 Hz to 12 kHz against sw + kf/f, each band's mean within 35%.
//   Prints a PASS or FAIL line for each and ends with $fatal if any failed.
// fc: prints model_fc_hz_I (measured) and model_fc_calc_hz_I (continuous) at vt_I, I = 1, 2, 3.
// thd, noise: the records (make model-records): THD against amplitude and frequency (the input set so
//   that the output's fundamental lies within 0.2% of each level); a long noise
//   record's periodogram, referred to the input by the equations' |H|.
`timescale 1ns/1ps

module tb_cirtri;
  localparam real DT = 1.0e-6;
  localparam real PI = 3.14159265358979323846;
  localparam real DB3 = 0.70794578438413791;  // 10^(-3/20)

  real vinp = 0.0, vinn = 0.0, vtune = 0.0, voutp, voutn;
  cirtri_model #(.DT(DT), .NOISE(1'b0), .SEED(1)) dut (
    .vinp(vinp), .vinn(vinn), .vtune(vtune), .voutp(voutp), .voutn(voutn));

  integer fails = 0, checks = 0;
  real ph = 0.0;  // phase of the input sample that the next step reads

  function automatic real fabs(input real x);
    return x < 0 ? -x : x;
  endfunction

  task automatic result(input string what, input bit ok, input string detail);
    checks = checks + 1;
    if (!ok) fails = fails + 1;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", what, detail);
  endtask

  // ---------------- complex helpers (re, im pairs) ----------------
  task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask
  task automatic cdiv(input real ar, ai, br, bi, output real cr, ci);
    real d;
    d = br * br + bi * bi;
    cr = (ar * br + ai * bi) / d;
    ci = (ai * br - ar * bi) / d;
  endtask

  // ---------------- the continuous equations at the model's present vt ----------------
  // preamplifier: a0 s/(s + wh) / (1 + s/wl)
  task automatic h_pa(input real f, output real hr, output real hi);
    real w, ar, ai, br, bi;
    w = 2.0 * PI * f;
    cdiv(0.0, dut.a0 * w, 2.0 * PI * dut.fhp, w, ar, ai);
    cdiv(ar, ai, 1.0, w / (2.0 * PI * dut.flp), hr, hi);
  endtask

  // (s M - A) x = rhs at s = j w: x = (v1, vo) for rhs (r1, r2)
  task automatic bq_solve(input real w, input real r1r, r1i, r2r, r2i,
                                   output real v1r, v1i, vor, voi);
    real p11r, p11i, p12r, p12i, p21r, p21i, p22r, p22i, dr, di, tr, ti, ur, ui, nr, ni;
    p11r = -dut.a11; p11i = w * dut.m11;
    p12r = -dut.a12; p12i = w * dut.m12;
    p21r = -dut.a21; p21i = w * dut.m21;
    p22r = -dut.a22; p22i = w * dut.m22;
    cmul(p11r, p11i, p22r, p22i, dr, di);
    cmul(p12r, p12i, p21r, p21i, tr, ti);
    dr = dr - tr; di = di - ti;
    // v1 = (p22 r1 - p12 r2)/det, vo = (p11 r2 - p21 r1)/det
    cmul(p22r, p22i, r1r, r1i, tr, ti);
    cmul(p12r, p12i, r2r, r2i, ur, ui);
    cdiv(tr - ur, ti - ui, dr, di, v1r, v1i);
    cmul(p11r, p11i, r2r, r2i, tr, ti);
    cmul(p21r, p21i, r1r, r1i, ur, ui);
    cdiv(tr - ur, ti - ui, dr, di, vor, voi);
  endtask

  // the channel: vo / vd at f; also the preamplifier's output and v1
  task automatic h_ch(input real f, output real hr, output real hi,
                               output real pr, output real pi_, output real v1r, output real v1i);
    real w, br, bi;
    w = 2.0 * PI * f;
    h_pa(f, pr, pi_);
    cmul(dut.gm, w * dut.cgm, pr, pi_, br, bi);  // (B + s E) vpa
    bq_solve(w, br, bi, 0.0, 0.0, v1r, v1i, hr, hi);
  endtask

  task automatic h_mag(input real f, output real m);
    real hr, hi, a, b, c, d;
    h_ch(f, hr, hi, a, b, c, d);
    m = $sqrt(hr * hr + hi * hi);
  endtask

  // fc of the equations: 3 dB below the 1 kHz gain (bisection on log f)
  task automatic fc_calc(output real fc);
    real lo, hi, mid, target, m;
    integer i;
    h_mag(1.0e3, target);
    target = target * DB3;
    lo = 1.0e2;
    hi = 1.0e7;
    for (i = 0; i < 80; i++) begin
      mid = $sqrt(lo * hi);
      h_mag(mid, m);
      if (m > target) lo = mid;
      else hi = mid;
    end
    fc = $sqrt(lo * hi);
  endtask

  // ---------------- driving the model ----------------
  // Sets the tuning point and lets the model take it (one step).
  task automatic set_vt(input real vt);
    vtune = dut.vdd - vt;
    @(dut.stepped);
  endtask

  // One step: the input for the next step is amp sin(ph) differential; returns the output of this one
  // and the phase its input had.
  task automatic step_sine(input real f, input real amp, output real y, output real ph_used);
    @(dut.stepped);
    y = voutp - voutn;
    ph_used = ph;
    ph = ph + 2.0 * PI * f * DT;
    if (ph > 2.0 * PI) ph = ph - 2.0 * PI;
    vinp = 0.5 * amp * $sin(ph);
    vinn = -vinp;
  endtask

  // The output's component at f (y = a sin(ph) + b cos(ph) + c fitted by least squares over nmeas
  // steps after nsettle): amplitude and phase against the input's.
  task automatic sine_fit(input real f, input real amp, input integer nsettle, input integer nmeas,
                          output real mag, output real phase);
    real y, p, s, c, sss, scc, ssc, ss1, sc1, s11, sys, syc, sy1;
    real a11, a12, a13, a22, a23, a33, det, a, b;
    integer i;
    for (i = 0; i < nsettle; i++) step_sine(f, amp, y, p);
    sss = 0; scc = 0; ssc = 0; ss1 = 0; sc1 = 0; s11 = 0; sys = 0; syc = 0; sy1 = 0;
    for (i = 0; i < nmeas; i++) begin
      step_sine(f, amp, y, p);
      s = $sin(p);
      c = $cos(p);
      sss += s * s; scc += c * c; ssc += s * c; ss1 += s; sc1 += c; s11 += 1.0;
      sys += y * s; syc += y * c; sy1 += y;
    end
    // normal equations [sss ssc ss1; ssc scc sc1; ss1 sc1 s11] (a b c) = (sys syc sy1), Cramer
    det = sss * (scc * s11 - sc1 * sc1) - ssc * (ssc * s11 - sc1 * ss1) + ss1 * (ssc * sc1 - scc * ss1);
    a = (sys * (scc * s11 - sc1 * sc1) - ssc * (syc * s11 - sc1 * sy1) + ss1 * (syc * sc1 - scc * sy1)) / det;
    b = (sss * (syc * s11 - sy1 * sc1) - sys * (ssc * s11 - sc1 * ss1) + ss1 * (ssc * sy1 - syc * ss1)) / det;
    mag = $sqrt(a * a + b * b) / amp;
    phase = $atan2(b, a);
  endtask

  function automatic integer settle_steps(input real f);
    real n;
    n = 2.0e-3 / DT + 2.0 / (f * DT);
    return $rtoi(n);
  endfunction
  function automatic integer meas_steps(input real f);
    real n;
    n = (1.0e-3 > 4.0 / f ? 1.0e-3 : 4.0 / f) / DT;
    return $rtoi(n);
  endfunction

  task automatic gain_at(input real f, input real amp, output real g);
    real p;
    sine_fit(f, amp, settle_steps(f), meas_steps(f), g, p);
  endtask

  // fc of the model by sines: 3 dB below its 1 kHz gain, bisection on log f in 300 Hz .. 1 MHz
  task automatic fc_model(input real amp, output real fc, output bit ok);
    real g1k, target, lo, hi, mid, g;
    integer i;
    gain_at(1.0e3, amp, g1k);
    target = g1k * DB3;
    lo = 300.0;
    hi = 1.0e6 / 4.0;
    gain_at(lo, amp, g);
    ok = g > target;
    gain_at(hi, amp, g);
    ok = ok && g < target;
    for (i = 0; i < 22 && ok; i++) begin
      mid = $sqrt(lo * hi);
      gain_at(mid, amp, g);
      if (g > target) lo = mid;
      else hi = mid;
    end
    fc = $sqrt(lo * hi);
  endtask

  // Harmonic phasors Y_k = (2/N) sum y e^(-j k ph) of the output over ncyc whole periods at f (the
  // period must be a whole number of steps), after nsettle steps.
  real hr_k[1:9], hi_k[1:9];
  task automatic harmonics(input real f, input real amp, input integer nsettle, input integer ncyc);
    integer i, k, n;
    real y, p;
    for (k = 1; k <= 9; k++) begin hr_k[k] = 0; hi_k[k] = 0; end
    n = $rtoi(1.0 / (f * DT) + 0.5) * ncyc;
    for (i = 0; i < nsettle; i++) step_sine(f, amp, y, p);
    for (i = 0; i < n; i++) begin
      step_sine(f, amp, y, p);
      for (k = 1; k <= 9; k++) begin
        hr_k[k] += 2.0 * y * $cos(k * p) / n;
        hi_k[k] -= 2.0 * y * $sin(k * p) / n;
      end
    end
  endtask

  function automatic real thd_db();
    real s;
    integer k;
    s = 0;
    for (k = 2; k <= 9; k++) s += hr_k[k] * hr_k[k] + hi_k[k] * hi_k[k];
    return 10.0 * $log10(s / (hr_k[1] * hr_k[1] + hi_k[1] * hi_k[1]));
  endfunction

  // Expected Y3/Y1 at f for the input amplitude amp: first order in the cubic terms. An OTA input
  // x = Re{X e^(j w t)} gives a3 x^3 a part Re{a3 X^3/4 e^(j 3 w t)}; with the common-mode term, an OTA
  // whose input net is n1 or out carries b x^3, b = a3 + kc kq (kc kq x^2 x, the net's common mode
  // kq x^2); these currents, gm/4 (a3 P^3 - b V1^3 - b Vo^3) on n1 and gm b/4 V1^3 on out, drive the
  // same equations at 3 w.
  task automatic hd3_calc(input real f, input real amp, output real rr, output real ri);
    real hr, hi, pr, pi_, v1r, v1i, ur, ui, qr, qi, tr, ti, n1r, n1i, n2r, n2i, x1r, x1i, x3r, x3i, k, b;
    // input amp sin(w t) = Re{-j amp e^(j w t)}
    h_ch(f, hr, hi, pr, pi_, v1r, v1i);
    cmul(pr, pi_, 0.0, -amp, ur, ui);    // P
    cmul(hr, hi, 0.0, -amp, qr, qi);     // Vo
    cmul(v1r, v1i, 0.0, -amp, tr, ti);   // V1
    v1r = tr; v1i = ti;
    k = dut.gm / 4.0;
    b = dut.a3 + dut.kc * dut.kq;
    cube(ur, ui, x1r, x1i);
    cube(v1r, v1i, tr, ti);
    cube(qr, qi, x3r, x3i);
    n1r = k * (dut.a3 * x1r - b * (tr + x3r)); n1i = k * (dut.a3 * x1i - b * (ti + x3i));
    n2r = k * b * tr; n2i = k * b * ti;
    bq_solve(3.0 * 2.0 * PI * f, n1r, n1i, n2r, n2i, x1r, x1i, x3r, x3i);
    cdiv(x3r, x3i, qr, qi, rr, ri);
  endtask
  task automatic cube(input real ar, ai, output real cr, ci);
    real sr, si;
    cmul(ar, ai, ar, ai, sr, si);
    cmul(sr, si, ar, ai, cr, ci);
  endtask

  // ---------------- noise: Welch periodogram at chosen bins, by Goertzel ----------------
  // of the input-referred noise (src = 1) or of the output (src = 0), input held at zero, on the mean of
  // each dec steps (a block mean: the output's noise is band-limited by the biquad, and its density is
  // divided back by the block mean's |H|^2 = (sin(pi f dec T)/(dec sin(pi f T)))^2); segments of seglen
  // steps, bin_k[j] in units of 1/(seglen T).
  localparam int NBMAX = 64;
  integer nbin;
  integer bin_k[NBMAX];
  real    pw[NBMAX];
  task automatic welch(input integer seglen, input integer nseg, input bit src, input integer dec);
    integer i, j, m, nd, id;
    real x, acc, w, sumw2, th, s0, hb, s1[NBMAX], s2[NBMAX], cth[NBMAX];
    nd = seglen / dec;
    for (j = 0; j < nbin; j++) begin
      pw[j] = 0;
      th = 2.0 * PI * bin_k[j] / nd;
      cth[j] = 2.0 * $cos(th);
    end
    vinp = 0.0;
    vinn = 0.0;
    for (m = 0; m < nseg; m++) begin
      for (j = 0; j < nbin; j++) begin s1[j] = 0; s2[j] = 0; end
      sumw2 = 0;
      for (i = 0; i < nd; i++) begin
        acc = 0;
        for (id = 0; id < dec; id++) begin
          @(dut.stepped);
          acc += src ? dut.vn : (voutp - voutn);
        end
        w = 0.5 - 0.5 * $cos(2.0 * PI * i / nd);
        x = w * acc / dec;
        sumw2 += w * w;
        for (j = 0; j < nbin; j++) begin
          s0 = x + cth[j] * s1[j] - s2[j];
          s2[j] = s1[j];
          s1[j] = s0;
        end
      end
      for (j = 0; j < nbin; j++)
        pw[j] += 2.0 * dec * DT * (s1[j] * s1[j] + s2[j] * s2[j] - cth[j] * s1[j] * s2[j]) / sumw2 / nseg;
    end
    for (j = 0; j < nbin; j++) begin
      th = PI * bin_k[j] / seglen;  // pi f T
      hb = (dec == 1) ? 1.0 : $sin(th * dec) / (dec * $sin(th));
      pw[j] = pw[j] / (hb * hb);
    end
  endtask

  // ================= modes =================
  real vts[1:3];
  string mode;

  task automatic do_check();
    integer i, j;
    real g, gc, fcm, fcc, err, amp, rr, ri, mr, mi, d, fr, lo, sum_m, sum_e;
    integer nb[4];
    bit ok;
    string s;
    // interpolation exact at the three points
    for (i = 1; i <= 3; i++) begin
      set_vt(vts[i]);
      ok = (dut.gm == dut.gm_p[i] || fabs(dut.gm / dut.gm_p[i] - 1.0) < 1e-12) &&
           fabs(dut.go - dut.go_p[i]) <= 1e-12 * fabs(dut.go_p[i]) &&
           fabs(dut.cout - dut.cout_p[i]) <= 1e-12 * fabs(dut.cout_p[i]) &&
           fabs(dut.theta - dut.theta_p[i]) <= 1e-12 * fabs(dut.theta_p[i]) + 1e-300;
      result($sformatf("interpolation at vt_%0d", i), ok,
             $sformatf("gm %g (file %g), go %g (file %g)", dut.gm, dut.gm_p[i], dut.go, dut.go_p[i]));
    end
    // gain at 1 kHz, vt_2, 10 uV differential in
    set_vt(vts[2]);
    amp = 1.0e-5;
    gain_at(1.0e3, amp, g);
    h_mag(1.0e3, gc);
    err = 20.0 * $log10(g / gc);
    result("gain at 1 kHz, vt_2", fabs(err) < 0.01,
           $sformatf("model %.4f dB, equations %.4f dB, difference %.5f dB", 20.0 * $log10(g), 20.0 * $log10(gc), err));
    // fc at the three points
    for (i = 1; i <= 3; i++) begin
      set_vt(vts[i]);
      fc_model(amp, fcm, ok);
      fc_calc(fcc);
      err = 100.0 * (fcm / fcc - 1.0);
      result($sformatf("fc at vt_%0d = %g V", i, vts[i]), ok && fabs(err) < 0.1,
             $sformatf("model %.2f Hz, equations %.2f Hz, difference %.4f%%", fcm, fcc, err));
    end
    // HD3 at 1 kHz, 0.5 Vpp differential out, vt_2
    set_vt(vts[2]);
    h_mag(1.0e3, amp);
    amp = 0.25 / amp;
    harmonics(1.0e3, amp, 4000, 5);
    cdiv(hr_k[3], hi_k[3], hr_k[1], hi_k[1], mr, mi);
    hd3_calc(1.0e3, amp, rr, ri);
    d = $sqrt((mr - rr) * (mr - rr) + (mi - ri) * (mi - ri));
    if ($sqrt(rr * rr + ri * ri) < 1e-12)
      result("HD3 at 1 kHz, 0.5 Vpp out, vt_2", $sqrt(mr * mr + mi * mi) < 1e-9,
             $sformatf("no cubic term: model %.1f dB", 20.0 * $log10($sqrt(mr * mr + mi * mi) + 1e-30)));
    else
      result("HD3 at 1 kHz, 0.5 Vpp out, vt_2", d < 0.05 * $sqrt(rr * rr + ri * ri),
             $sformatf("model %.2f dB (%+.3g%+.3gj), first-order solution %.2f dB (%+.3g%+.3gj), out %.4f Vpp",
                       20.0 * $log10($sqrt(mr * mr + mi * mi)), mr, mi, 20.0 * $log10($sqrt(rr * rr + ri * ri)),
                       rr, ri, 2.0 * $sqrt(hr_k[1] * hr_k[1] + hi_k[1] * hi_k[1])));
    // noise density of the input-referred source: 40 segments of 10 ms (bins of 100 Hz), every other
    // bin (Hann's neighbours are correlated), four bands
    dut.noise_on = 1;
    nbin = 0;
    for (j = 3; j <= 7; j += 2) begin bin_k[nbin] = j; nbin++; end      // 300 .. 700 Hz
    nb[0] = nbin;
    for (j = 9; j <= 15; j += 2) begin bin_k[nbin] = j; nbin++; end     // 0.9 .. 1.5 kHz
    nb[1] = nbin;
    for (j = 26; j <= 40; j += 2) begin bin_k[nbin] = j; nbin++; end    // 2.6 .. 4.0 kHz
    nb[2] = nbin;
    for (j = 90; j <= 120; j += 2) begin bin_k[nbin] = j; nbin++; end   // 9.0 .. 12 kHz
    nb[3] = nbin;
    welch(10000, 40, 1, 1);
    dut.noise_on = 0;
    lo = 0;
    for (i = 0; i < 4; i++) begin
      sum_m = 0;
      sum_e = 0;
      for (j = $rtoi(lo); j < nb[i]; j++) begin
        fr = bin_k[j] / (10000 * DT);
        sum_m += pw[j];
        sum_e += dut.sw + dut.kf / fr;
      end
      err = sum_m / sum_e;
      result($sformatf("noise density %.0f..%.0f Hz", bin_k[$rtoi(lo)] / (10000 * DT), bin_k[nb[i] - 1] / (10000 * DT)),
             err > 0.65 && err < 1.35,
             $sformatf("model %.3g V^2/Hz, sw + kf/f %.3g V^2/Hz, ratio %.3f", sum_m / (nb[i] - lo), sum_e / (nb[i] - lo), err));
      lo = nb[i];
    end
  endtask

  task automatic do_fc();
    integer i;
    real fcm, fcc;
    bit ok;
    for (i = 1; i <= 3; i++) begin
      set_vt(vts[i]);
      fc_model(1.0e-5, fcm, ok);
      fc_calc(fcc);
      if (!ok) $fatal(1, "tb_cirtri: the model's gain does not cross 3 dB below its 1 kHz value within 300 Hz .. 250 kHz at vt_%0d", i);
      $display("model_vt_%0d = %.6g", i, vts[i]);
      $display("model_fc_hz_%0d = %.8g", i, fcm);
      $display("model_fc_calc_hz_%0d = %.8g", i, fcc);
    end
  endtask

  // harmonics at f with the output's fundamental at target Vpp: the input amplitude starts at amp and is
  // corrected by proportion (at most four runs) until the output lies within 0.2% of target, as the
  // transistors' thd bench does (the model's large-signal gain differs from its linear gain).
  task automatic harmonics_at(input real f, input real target, input real amp, input integer nsettle,
                              output real vpp);
    integer it;
    for (it = 0; it < 4; it++) begin
      harmonics(f, amp, nsettle, 5);
      vpp = 2.0 * $sqrt(hr_k[1] * hr_k[1] + hi_k[1] * hi_k[1]);
      if (fabs(vpp / target - 1.0) < 0.002) break;
      amp = amp * target / vpp;
    end
  endtask

  task automatic do_thd();
    integer i, np;
    real g, amp, vpp, f;
    real vpps[8] = '{0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8};
    integer periods[7] = '{10000, 5000, 2000, 1000, 500, 300, 200};  // 100 Hz .. 5 kHz
    set_vt(vts[2]);
    h_mag(1.0e3, g);
    for (i = 0; i < 8; i++) begin
      amp = vpps[i] / 2.0 / g;
      harmonics_at(1.0e3, vpps[i], amp, 4000, vpp);
      $display("thd_amp f_hz = 1000 out_vpp = %.4f thd_db = %.2f hd3_db = %.2f", vpp, thd_db(),
               10.0 * $log10((hr_k[3] * hr_k[3] + hi_k[3] * hi_k[3]) / (hr_k[1] * hr_k[1] + hi_k[1] * hi_k[1])));
    end
    for (i = 0; i < 7; i++) begin
      np = periods[i];
      f = 1.0 / (np * DT);
      h_mag(f, amp);
      amp = 0.25 / amp;
      harmonics_at(f, 0.5, amp, 4000 + 2 * np, vpp);
      $display("thd_freq f_hz = %.1f out_vpp = %.4f thd_db = %.2f hd3_db = %.2f", f, vpp, thd_db(),
               10.0 * $log10((hr_k[3] * hr_k[3] + hi_k[3] * hi_k[3]) / (hr_k[1] * hr_k[1] + hi_k[1] * hi_k[1])));
    end
  endtask

  // long record at vt_2: segments of 0.4 s (2.5 Hz bins), nseg of them (+noise_segments=N, default 10),
  // on block means of 10 steps; each frequency with its two neighbouring bins (12.5 Hz and 9997.5 Hz at
  // the ends, so that all lie within the .noise table's 10 Hz to 10 kHz)
  task automatic do_noise();
    integer j, nseg, seglen;
    real f, hm;
    real fs[10] = '{12.5, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0, 2000.0, 5000.0, 9997.5};
    if (!$value$plusargs("noise_segments=%d", nseg)) nseg = 10;
    seglen = 400000;
    set_vt(vts[2]);
    dut.noise_on = 1;
    nbin = 0;
    for (j = 0; j < 10; j++) begin
      bin_k[nbin] = $rtoi(fs[j] * seglen * DT + 0.5) - 1; nbin++;
      bin_k[nbin] = $rtoi(fs[j] * seglen * DT + 0.5);     nbin++;
      bin_k[nbin] = $rtoi(fs[j] * seglen * DT + 0.5) + 1; nbin++;
    end
    welch(seglen, nseg, 0, 10);
    for (j = 0; j < nbin; j++) begin
      f = bin_k[j] / (seglen * DT);
      h_mag(f, hm);
      $display("noise_bin f_hz = %.3f out_v2hz = %.6g in_v2hz = %.6g fit_v2hz = %.6g", f, pw[j], pw[j] / (hm * hm),
               dut.sw + dut.kf / f);
    end
    $display("noise_record segments = %0d seconds = %.3f", nseg, nseg * seglen * DT);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "check";
    #1;  // the model read its parameters at time 0; its first step comes at DT
    vtune = dut.vdd - dut.vt_p[2];
    vts[1] = dut.vt_p[1];
    vts[2] = dut.vt_p[2];
    vts[3] = dut.vt_p[3];
    if (mode == "check") begin
      do_check();
      if (fails > 0) $fatal(1, "tb_cirtri: %0d of %0d checks failed", fails, checks);
      $display("tb_cirtri: all %0d checks passed", checks);
    end else if (mode == "fc") do_fc();
    else if (mode == "thd") do_thd();
    else if (mode == "noise") do_noise();
    else $fatal(1, "tb_cirtri: unknown mode %s", mode);
    $finish;
  end
endmodule
