// Cirtri: real-number model of the biopotential acquisition channel at a fixed time step
// (Cirtri architecture, Model). Electrodes in, fully differential out to the ADC, in volts.
//
// Its parameters come from block simulations at one corner (the model bench, bench/model/), read at
// time 0 from a "name = value" file given as +cirtri_params=FILE (model/README.md lists the names).
// Gain, fc and noise are small-signal; the common mode of the inputs is not modelled (no CMRR), nor
// offset, mismatch, supply or start-up.
//
// Preamplifier (capacitive feedback, pseudo-resistors): one high-pass and one closed-loop pole,
//   vpa = a0 * s/(s + wh) * 1/(1 + s/wl) * (vd + vn),   wh = 2 pi fhp, wl = 2 pi flp,
//   vd = vinp - vinn, vn = the channel's input-referred noise (white sw plus kf/f, V^2/Hz one-sided).
//
// Biquad (Tow-Thomas of four identical body-driven OTAs, Cirtri architecture, Filter). Each OTA is
// the two-port of its differential voltages x (in) and y (out) measured alone on the bench:
//   input pins  2 i_in  = s cin x + s c12 y,   output pins 2 i_out = gm f(x) + s cgm x - (go + s cout) y,
// so that I_outp = gm (v(inp) - v(inn))/2 as in the biquad's header, with its third-harmonic term
//   f(x) = x + a3 x^3,  a3 = sgn(theta) theta^2 K^2 / (4 (1 + theta V0)^2),
// whose HD3 at a peak input A is a3 A^2/4 = theta^2 (K A)^2 / (16 (1 + theta V0)^2), the form of
// Zhang and El-Masry, Section II, eq. 6 (theta < 0 stands for a curve that compresses; see README).
// Common-mode term (note model-thd-gap): each OTA's CMFB, seen alone with its outputs held, balances a
// differential output y at an output common mode kq y^2 above vcm, and its transconductance moves with
// its inputs' common mode xc as gm (1 + kc xc). In the biquad OTA 2's CMFB holds n1 and OTA 4's holds
// out (taken as quasi-static, which the biquad's 2 kHz common mode bears out at 1 kHz; nothing above), so
//   e1 = kq v1^2 (n1's common mode, against vcm),   eo = kq vo^2 (out's),
// and the OTAs whose inputs are n1 (2 and 4) or out (3) carry gm f(x) (1 + kc e); OTA 1's inputs come
// from the preamplifier, whose common mode is not modelled (xc = 0). For a sine on a net this is a cubic
// kc kq x^3 more: an HD3 of |kc kq| A^2/4 that, unlike a3's, OTA 1 does not cancel below fc.
// With v1 = n1p - n1n and vo = outp - outn, the node equations (each side's current, doubled) are
//   C1e dv1/dt = gm f(vpa) - gm f(v1) (1 + kc e1) - gm f(vo) (1 + kc eo) - 3 go v1
//                + cgm d(vpa - v1 - vo)/dt + c12 d(v1 - vo)/dt
//   C2e dvo/dt = gm f(v1) (1 + kc e1) - go vo + (cgm + c12) dv1/dt
//   voutp, voutn = vcm + eo +- vo/2
//   C1e = n_c1 c1_unit + cw_n1 + 3 cout + 2 cin   (C1, its wire, outputs of OTAs 1-3, inputs of 2 and 4)
//   C2e = n_c2 c2_unit + c_adc + cw_out + cout + cin   (C2, the ADC's 2 pF, its wire, OTA 4 out, OTA 3 in)
// gm, cgm, go, cin, cout, c12, theta, K, V0, kq and kc are given at three vt points (vt_1 = vt_lo, vt_2 = the
// 10 kHz setting, vt_3 = vt_hi) and taken between them on the quadratic through the three, so the model
// is exact at those points; vt = vdd - vtune.
//
// Discretisation at the step T: the preamplifier's two sections by the bilinear transform, the biquad's
// linear part by the trapezoidal rule (the same transform), the cubic and common-mode terms explicit
// (at the step's start). The transform warps a frequency f by (pi f T)^2/3: 3.3e-4 at 10 kHz with T = 1 us.
`timescale 1ns/1ps

module cirtri_model #(
  parameter real    DT    = 1.0e-6,  // the fixed time step, s
  parameter bit     NOISE = 1'b1,    // add the input-referred noise
  parameter longint SEED  = 1        // the noise generator's seed (the same seed gives the same noise)
) (
  input  real vinp,   // electrode voltages, V
  input  real vinn,
  input  real vtune,  // the tuning pin, V; vt = vdd - vtune
  output real voutp,  // outputs to the ADC, V (vcm + eo + vo/2, vcm + eo - vo/2)
  output real voutn
);
  localparam real PI = 3.14159265358979323846;

  // ---- parameters (model/README.md): three vt points, then the corner's scalars ----
  real vt_p[1:3], gm_p[1:3], cgm_p[1:3], go_p[1:3], cin_p[1:3], cout_p[1:3], c12_p[1:3];
  real theta_p[1:3], k_p[1:3], v0_p[1:3], kq_p[1:3], kc_p[1:3];
  real vdd, vcm, a0, fhp, flp, c1_unit, n_c1, c2_unit, n_c2, c_adc, cw_n1, cw_out, sw, kf;
  bit  loaded = 0;
  bit  noise_on = NOISE;                    // the tb may switch the noise off and on

  // ---- at the present vt ----
  real vt, gm, cgm, go, cin, cout, c12, theta, k_b, v0, a3, kq, kc, c1e, c2e;
  real vt_last = -1.0;
  bit  vt_warned = 0;

  // ---- state ----
  real vd_prev = 0.0, hp = 0.0, pa = 0.0;  // preamplifier input, high-pass and low-pass outputs
  real v1 = 0.0, vo = 0.0;                 // biquad: n1 and out, differential
  real vn = 0.0;                           // input-referred noise of the step, V (differential)
  real l11, l12, l21, l22;                 // (M/T - A/2)^-1 of the biquad's trapezoidal step
  real m11, m12, m21, m22, a11, a12, a21, a22;
  event stepped;                           // after each step: inputs set now are read at the next

  // ======================= parameter file =======================
  // Every name below must appear exactly once (the three-point ones as NAME_1, NAME_2, NAME_3);
  // anything else in the file, a repeated name or a value that is not a number is an error.
  localparam int N3 = 12, N1 = 14;
  string names3[N3] = '{"vt", "gm", "cgm", "go", "cin", "cout", "c12", "theta", "k", "v0", "kq", "kc"};
  string names1[N1] = '{"vdd", "vcm", "a0", "fhp", "flp", "c1_unit", "n_c1", "c2_unit", "n_c2",
                        "c_adc", "cw_n1", "cw_out", "sw", "kf"};
  real tab3[3 * N3], tab1[N1];
  bit  got3[3 * N3], got1[N1];

  task automatic load(input string path);
    integer fd, r, i, j;
    string line, name, rest;
    real v;
    bit found;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cirtri_model: cannot open the parameter file %s", path);
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r <= 0) continue;
      name = "";
      r = $sscanf(line, "%s", name);
      if (r < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      rest = "";
      r = $sscanf(line, "%s = %f %s", name, v, rest);
      if (r != 2) $fatal(1, "cirtri_model: %s: not a line 'name = number': %s", path, line);
      if (v != v) $fatal(1, "cirtri_model: %s: %s is not a number", path, name);
      found = 0;
      for (i = 0; i < N1; i++)
        if (name == names1[i]) begin
          if (got1[i]) $fatal(1, "cirtri_model: %s: %s given twice", path, name);
          tab1[i] = v;
          got1[i] = 1;
          found = 1;
        end
      for (i = 0; i < N3; i++)
        for (j = 1; j <= 3; j++)
          if (name == $sformatf("%s_%0d", names3[i], j)) begin
            if (got3[3 * i + j - 1]) $fatal(1, "cirtri_model: %s: %s given twice", path, name);
            tab3[3 * i + j - 1] = v;
            got3[3 * i + j - 1] = 1;
            found = 1;
          end
      if (!found) $fatal(1, "cirtri_model: %s: unknown parameter %s", path, name);
    end
    $fclose(fd);
    for (i = 0; i < N1; i++)
      if (!got1[i]) $fatal(1, "cirtri_model: %s: parameter %s is missing", path, names1[i]);
    for (i = 0; i < N3; i++)
      for (j = 1; j <= 3; j++)
        if (!got3[3 * i + j - 1]) $fatal(1, "cirtri_model: %s: parameter %s_%0d is missing", path, names3[i], j);
    vdd = tab1[0];      vcm = tab1[1];    a0 = tab1[2];     fhp = tab1[3];     flp = tab1[4];
    c1_unit = tab1[5];  n_c1 = tab1[6];   c2_unit = tab1[7]; n_c2 = tab1[8];   c_adc = tab1[9];
    cw_n1 = tab1[10];   cw_out = tab1[11]; sw = tab1[12];    kf = tab1[13];
    for (j = 1; j <= 3; j++) begin
      vt_p[j]    = tab3[0 + j - 1];
      gm_p[j]    = tab3[3 + j - 1];
      cgm_p[j]   = tab3[6 + j - 1];
      go_p[j]    = tab3[9 + j - 1];
      cin_p[j]   = tab3[12 + j - 1];
      cout_p[j]  = tab3[15 + j - 1];
      c12_p[j]   = tab3[18 + j - 1];
      theta_p[j] = tab3[21 + j - 1];
      k_p[j]     = tab3[24 + j - 1];
      v0_p[j]    = tab3[27 + j - 1];
      kq_p[j]    = tab3[30 + j - 1];
      kc_p[j]    = tab3[33 + j - 1];
    end
    if (!(vt_p[1] < vt_p[2] && vt_p[2] < vt_p[3]))
      $fatal(1, "cirtri_model: %s: vt_1 < vt_2 < vt_3 must hold", path);
    for (j = 1; j <= 3; j++)
      if (!(gm_p[j] > 0 && go_p[j] >= 0 && k_p[j] > 0 && 1.0 + theta_p[j] * v0_p[j] > 0))
        $fatal(1, "cirtri_model: %s: gm, K > 0, go >= 0 and 1 + theta V0 > 0 must hold at vt_%0d", path, j);
    if (!(a0 > 0 && fhp > 0 && flp > 0 && c1_unit > 0 && c2_unit > 0 && n_c1 >= 1 && n_c2 >= 1 &&
          sw >= 0 && kf >= 0 && c_adc >= 0 && cw_n1 >= 0 && cw_out >= 0 && vdd > 0))
      $fatal(1, "cirtri_model: %s: a0, fhp, flp, the capacitors and vdd must be positive, sw and kf not negative", path);
    loaded = 1;
  endtask

  // ======================= the parameters at vt =======================
  // The quadratic through (vt_1, y1), (vt_2, y2), (vt_3, y3), at x (Lagrange form).
  function automatic real quad3(real y1, real y2, real y3, real x);
    real x1, x2, x3;
    x1 = vt_p[1]; x2 = vt_p[2]; x3 = vt_p[3];
    quad3 = y1 * (x - x2) * (x - x3) / ((x1 - x2) * (x1 - x3))
          + y2 * (x - x1) * (x - x3) / ((x2 - x1) * (x2 - x3))
          + y3 * (x - x1) * (x - x2) / ((x3 - x1) * (x3 - x2));
  endfunction

  // Sets gm ... c2e and the step's matrices for vt (held within the characterised span).
  task automatic at_vt(input real vt_in);
    real t, det, l11u, l12u, l21u, l22u;
    vt = vt_in;
    if (vt < vt_p[1] || vt > vt_p[3]) begin
      if (!vt_warned) $warning("cirtri_model: vt = %g V lies outside the characterised span %g..%g V; held at its end",
                               vt, vt_p[1], vt_p[3]);
      vt_warned = 1;
      vt = (vt < vt_p[1]) ? vt_p[1] : vt_p[3];
    end
    gm    = quad3(gm_p[1], gm_p[2], gm_p[3], vt);
    cgm   = quad3(cgm_p[1], cgm_p[2], cgm_p[3], vt);
    go    = quad3(go_p[1], go_p[2], go_p[3], vt);
    cin   = quad3(cin_p[1], cin_p[2], cin_p[3], vt);
    cout  = quad3(cout_p[1], cout_p[2], cout_p[3], vt);
    c12   = quad3(c12_p[1], c12_p[2], c12_p[3], vt);
    theta = quad3(theta_p[1], theta_p[2], theta_p[3], vt);
    k_b   = quad3(k_p[1], k_p[2], k_p[3], vt);
    v0    = quad3(v0_p[1], v0_p[2], v0_p[3], vt);
    a3    = (theta < 0 ? -1.0 : 1.0) * theta * theta * k_b * k_b / (4.0 * (1.0 + theta * v0) ** 2);
    kq    = quad3(kq_p[1], kq_p[2], kq_p[3], vt);
    kc    = quad3(kc_p[1], kc_p[2], kc_p[3], vt);
    c1e   = n_c1 * c1_unit + cw_n1 + 3.0 * cout + 2.0 * cin;
    c2e   = n_c2 * c2_unit + c_adc + cw_out + cout + cin;
    // M dx/dt = A x + B u + E du/dt + N, x = (v1, vo), u = vpa
    m11 = c1e + cgm - c12;  m12 = cgm + c12;
    m21 = -(cgm + c12);     m22 = c2e;
    a11 = -(gm + 3.0 * go); a12 = -gm;
    a21 = gm;               a22 = -go;
    // trapezoidal step: (M/T - A/2) x+ = (M/T + A/2) x + B (u+ + u)/2 + E (u+ - u)/T + N(x, u)
    t = DT;
    l11u = m11 / t - a11 / 2.0;  l12u = m12 / t - a12 / 2.0;
    l21u = m21 / t - a21 / 2.0;  l22u = m22 / t - a22 / 2.0;
    det = l11u * l22u - l12u * l21u;
    l11 = l22u / det;   l12 = -l12u / det;
    l21 = -l21u / det;  l22 = l11u / det;
    vt_last = vt_in;
  endtask

  // ======================= noise =======================
  // The channel's input-referred density sw + kf/f (V^2/Hz, one-sided), made of:
  // white: a Gaussian sample per step of variance sw_w/(2 T), one-sided density sw_w up to 1/(2 T);
  // 1/f: NF first-order sections two a decade, corners fk_j = FK0 10^(j/2) from 0.01 Hz to 10 kHz, each
  //   the exact sampling of a process of variance kf ln(10^(1/2)) and density
  //   (2 var/(pi fk))/(1 + (f/fk)^2); below its corner a section is white, so the sections above 10 kHz
  //   that the sum leaves out are added to the white part: sw_w = sw + 2 var/(pi fk_top)/(1 - 10^(-1/2)),
  //   fk_top = 10^4.5 Hz. The sum is kf/f within -0.1%/+2.3% from 10 Hz to 10 kHz (T = 1 us).
  // Cost: a section gets its random kick every D ticks only (D a power of two, D fk tick <= 1/32) with
  //   D times the variance, and decays every tick: the kicks stay white, so its density is unchanged.
  //   The sections at or below 100 Hz tick every NSLOW steps and hold their sum in between (the hold
  //   moves their density by under 1e-4 up to 10 kHz, where their share is under 1%).
  localparam int  NF = 13, NSLOW_J = 9, NSLOW = 32;
  localparam real FK0 = 0.01;
  real fl_state[NF], fl_a[NF], fl_b[NF];
  int  fl_d[NF], fl_n[NF];
  real w_sigma, slow_sum = 0.0;
  int  slow_n = 0;
  // MRG32k3a (L'Ecuyer), in doubles: uniform numbers in (0, 1), period 2^191
  real s10, s11, s12, s20, s21, s22;
  real g_spare;
  bit  g_has_spare = 0;
  localparam real M1 = 4294967087.0, M2 = 4294967443.0, NORM = 2.328306549295727688e-10;

  function real uniform();
    real p1, p2;
    p1 = 1403580.0 * s11 - 810728.0 * s10;
    p1 = p1 - M1 * $floor(p1 / M1);
    s10 = s11; s11 = s12; s12 = p1;
    p2 = 527612.0 * s22 - 1370589.0 * s20;
    p2 = p2 - M2 * $floor(p2 / M2);
    s20 = s21; s21 = s22; s22 = p2;
    return (p1 > p2) ? (p1 - p2) * NORM : (p1 - p2 + M1) * NORM;
  endfunction

  // a standard normal number (Box-Muller; both of each pair are used)
  function real gauss();
    real u1, u2, r;
    if (g_has_spare) begin
      g_has_spare = 0;
      return g_spare;
    end
    u1 = uniform();
    u2 = uniform();
    r = $sqrt(-2.0 * $ln(u1));
    g_spare = r * $sin(2.0 * PI * u2);
    g_has_spare = 1;
    return r * $cos(2.0 * PI * u2);
  endfunction

  task automatic noise_init();
    int j;
    real fk, tick, var_f;
    // the seed sets the generator's first state (every part in its range, not all zero)
    s10 = 12345.0 + (SEED % 1000003);
    s11 = 12345.0 + ((SEED / 1000003) % 1000003);
    s12 = 12345.0;
    s20 = 54321.0 + (SEED % 999983);
    s21 = 54321.0;
    s22 = 54321.0 + ((SEED / 999983) % 999983);
    for (j = 0; j < 64; j++) void'(uniform());  // leave the seed's neighbourhood
    var_f = kf * $ln($sqrt(10.0));
    w_sigma = $sqrt((sw + 2.0 * var_f / (PI * FK0 * 10.0 ** (NF / 2.0)) / (1.0 - 1.0 / $sqrt(10.0))) / (2.0 * DT));
    for (j = 0; j < NF; j++) begin
      fk = FK0 * 10.0 ** (j / 2.0);
      tick = (j < NSLOW_J) ? NSLOW * DT : DT;
      fl_d[j] = 1;
      while (2 * fl_d[j] * fk * tick <= 1.0 / 32.0 && fl_d[j] < (1 << 20)) fl_d[j] = 2 * fl_d[j];
      fl_n[j] = j % fl_d[j];                         // spread the kicks over the ticks
      fl_a[j] = $exp(-2.0 * PI * fk * tick);
      fl_b[j] = $sqrt(fl_d[j] * var_f * (1.0 - fl_a[j] * fl_a[j]));
      fl_state[j] = $sqrt(var_f) * gauss();          // stationary from the start
    end
    slow_sum = 0.0;
    for (j = 0; j < NSLOW_J; j++) slow_sum = slow_sum + fl_state[j];
  endtask

  // one tick of section j
  function void section(int j);
    fl_state[j] = fl_a[j] * fl_state[j];
    fl_n[j] = fl_n[j] + 1;
    if (fl_n[j] >= fl_d[j]) begin
      fl_n[j] = 0;
      fl_state[j] = fl_state[j] + fl_b[j] * gauss();
    end
  endfunction

  function real noise_sample();
    int j;
    real s;
    slow_n = slow_n + 1;
    if (slow_n >= NSLOW) begin
      slow_n = 0;
      slow_sum = 0.0;
      for (j = 0; j < NSLOW_J; j++) begin
        section(j);
        slow_sum = slow_sum + fl_state[j];
      end
    end
    s = w_sigma * gauss() + slow_sum;
    for (j = NSLOW_J; j < NF; j++) begin
      section(j);
      s = s + fl_state[j];
    end
    return s;
  endfunction

  // ======================= the step =======================
  // The nonlinear part of an OTA's output current per gm, for input x on a net of common mode e:
  // f(x) (1 + kc e) - x.
  function automatic real nl(input real x, input real e);
    nl = a3 * x ** 3 + kc * e * (x + a3 * x ** 3);
  endfunction

  task automatic step();
    real vd, hp_new, pa_new, f1, f2, r1, r2, n1, n2, v1_new, vo_new, wh2, wl2, e1, eo;
    if (vdd - vtune != vt_last) at_vt(vdd - vtune);
    vn = noise_on ? noise_sample() : 0.0;
    vd = (vinp - vinn) + vn;
    // preamplifier: bilinear transform of a0 s/(s + wh), then of 1/(1 + s/wl)
    wh2 = 2.0 * PI * fhp;
    wl2 = 2.0 * PI * flp;
    hp_new = ((2.0 / DT - wh2) * hp + a0 * (2.0 / DT) * (vd - vd_prev)) / (2.0 / DT + wh2);
    pa_new = ((2.0 / DT - wl2) * pa + wl2 * (hp_new + hp)) / (2.0 / DT + wl2);
    // biquad: the cubic and common-mode terms at the step's start (explicit), the linear part trapezoidal
    e1 = kq * v1 * v1;
    eo = kq * vo * vo;
    n1 = gm * (a3 * pa ** 3 - nl(v1, e1) - nl(vo, eo));
    n2 = gm * nl(v1, e1);
    f1 = (m11 / DT + a11 / 2.0) * v1 + (m12 / DT + a12 / 2.0) * vo
       + gm * (pa_new + pa) / 2.0 + cgm * (pa_new - pa) / DT + n1;
    f2 = (m21 / DT + a21 / 2.0) * v1 + (m22 / DT + a22 / 2.0) * vo + n2;
    v1_new = l11 * f1 + l12 * f2;
    vo_new = l21 * f1 + l22 * f2;
    vd_prev = vd;
    hp = hp_new;
    pa = pa_new;
    v1 = v1_new;
    vo = vo_new;
    voutp = vcm + kq * vo * vo + vo / 2.0;
    voutn = vcm + kq * vo * vo - vo / 2.0;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("cirtri_params=%s", path))
      $fatal(1, "cirtri_model: no parameter file (give +cirtri_params=FILE)");
    load(path);
    noise_init();
    voutp = vcm;
    voutn = vcm;
    forever begin
      #(DT * 1.0e9);
      step();
      -> stepped;
    end
  end
endmodule
