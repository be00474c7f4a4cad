// tb_tunectl_model: self-checking bench of rtl/tunectl.sv around a behavioural model of the loop it controls
//
// Method: each case runs its own tunectl (rtl/tunectl.sv, unchanged) in a tcm_loop, a period-by-period
// model of the master-slave loop (Cirtri architecture, "Automatic tuning (auto mode)"), all from one
// 1 MHz clock:
//   DAC: vt(code) of tune_dac at tt, linear through 0.0478 V (code 0), 0.1251 V (256), 0.2021 V (511);
//   replica: gm(vt) as model/cirtri.sv takes it, the quadratic through (vt_k, gm_k) of a parameter file
//     made by the model bench at the case's corner, times a scale gscale that the case sets;
//   balance: gm(vt(code)) = Cs fclk, Cs = 1.777 pF, fclk = 1 MHz; bal is the real code that meets it;
//   integrator: per clk period, cleared while rst_int is high, else the replica's charge
//     T gm (s dv + c vosr) while rep_en is high and park low, less Cs s dv for each sc_clk pulse, with
//     s = -1 while dvinv is high (dv inverted) and c = -1 while chop is high (the chop swaps the sign of
//     the replica's offset vosr, not of its signal); as dev/tunectl/cosim_loop.inc, ideal;
//   comparator: at cmp_clk's rising edge dec = (q/Ci + vosc + noise > 0), noise Gaussian from a fixed
//     seed per loop, dec set 100 ns later (dec = 1 when gm is above Cs fclk at dvinv = 0).
// Cases (each counted once, each with one or more named checks):
//   sar_<corner>: the final code of the successive approximation within one step of bal, locked, not
//     clamped, at each corner whose parameter file is given (+params_<corner>=FILE);
//   reset: code 256 (CODE_RST), rep_en, locked and clamped low, no gated clock, at every edge of a
//     reset with clk running, both the first one and one asserted again after a lock;
//   clamp_high, clamp_low: CODE_MAX below / CODE_MIN above the tt balance: the code at the clamp,
//     clamped high and locked low after the approximation and after a tracking measurement;
//   default_interval: interval = 0 sleeps 4096 periods (rep_en low) between measurements;
//   drift: gm scaled by a small factor after every tracking measurement, down and then up; after every
//     decision the code lies within one step of the balance that measurement saw, and it moves;
//   cal: with the balance moved some codes inside the same 16-code block, cal during tracking runs the
//     fine approximation, which ends within one step of the balance, in at most 1 + T_WAKE + 4 x 40 +
//     3 T_DAC periods, with code[8:4] kept.
// Output: PASS/FAIL lines, figures `tunectl_<name> = value`, then tunectl_cases, tunectl_failures and
// one tunectl_fail_<check> = 1 per failed check. The run ends with $finish whatever it found.
//   iverilog -g2012 -o tb.vvp rtl/tunectl.sv bench/tunectl/tb_tunectl_model.sv
//   vvp -n tb.vvp +params_tt=tests/cases/model/params_tt.txt +params_ss_hot=tests/cases/tunectl/params_ss_hot.txt ...
`timescale 1ns/1ps

module tcm_loop #(
  parameter string CORNER = "tt",
  parameter int unsigned NH = 8, T_WAKE = 32, T_DAC = 16, T_RST = 2, T_PARK = 1,
  parameter logic [8:0] CODE_MIN = 9'd0, CODE_MAX = 9'd511, CODE_RST = 9'd256,
  parameter int SEED = 1
) (input logic clk, rst_n, cal, input logic [15:0] interval);
  // loop constants
  localparam real T_S  = 1.0e-6;     // clk period, s (fclk 1 MHz)
  localparam real CS   = 1.777e-12;  // Cs per side
  localparam real CI   = 0.985e-12;  // integrator capacitor per side (tune_sc)
  localparam real DV   = 75.0e-3;    // dv: 0.75 uA through 2 x 50 kOhm (tune_sc)
  localparam real VOSR = 5.0e-3;     // replica's input offset, fixed
  localparam real VOSC = 0.5e-3;     // comparator's offset, fixed
  localparam real VNC  = 0.2e-3;     // comparator noise, rms

  logic sc_clk, chop, dvinv, rep_en, rst_int, cmp_clk, park, locked, clamped;
  logic dec = 1'b0;
  logic [8:0] code;
  real gscale = 1.0;                 // the case's scale on the replica's gm
  real q = 0.0;                      // integrator charge, C
  int  seed = SEED;
  int  decisions = 0;                // decisions (pol 1 strobes) since the first reset
  real bal_meas = 0.0;               // the balance during the measurement behind the last decision
  logic [8:0] code_dec;              // the code that decision left
  event decided;
  bit  loaded = 0;
  real vt_p[1:3], gm_p[1:3];

  tunectl #(.NH(NH), .T_WAKE(T_WAKE), .T_DAC(T_DAC), .T_RST(T_RST), .T_PARK(T_PARK),
            .CODE_MIN(CODE_MIN), .CODE_MAX(CODE_MAX), .CODE_RST(CODE_RST)) dut (.*);

  // parameters: vt_1..3 and gm_1..3 from the model bench's file for this corner
  initial begin : load
    string path, line, name;
    integer fd, r, j;
    real v;
    bit got[6];
    if ($value$plusargs({"params_", CORNER, "=%s"}, path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $display("FAIL params_%s: cannot open %s", CORNER, path);
      else begin
        while (!$feof(fd)) begin
          line = "";
          r = $fgets(line, fd);
          if (r <= 0) continue;
          name = "";
          r = $sscanf(line, "%s = %f", name, v);
          if (r != 2) continue;
          for (j = 1; j <= 3; j++) begin
            if (name == $sformatf("vt_%0d", j)) begin vt_p[j] = v; got[j - 1] = 1; end
            if (name == $sformatf("gm_%0d", j)) begin gm_p[j] = v; got[j + 2] = 1; end
          end
        end
        $fclose(fd);
        loaded = got[0] & got[1] & got[2] & got[3] & got[4] & got[5];
        if (!loaded) $display("FAIL params_%s: vt_1..3 or gm_1..3 missing in %s", CORNER, path);
      end
    end else $display("FAIL params_%s: no +params_%s=FILE given", CORNER, CORNER);
  end

  // DAC: vt per code (tune_dac at tt), linear between codes 0, 256 and 511
  function automatic real vt_of(input real x);
    if (x <= 256.0) return 0.0478 + x * (0.1251 - 0.0478) / 256.0;
    else            return 0.1251 + (x - 256.0) * (0.2021 - 0.1251) / 255.0;
  endfunction

  // replica: gm on the quadratic through the three points, as model/cirtri.sv
  function automatic real gm_of(input real vt);
    return gm_p[1] * (vt - vt_p[2]) * (vt - vt_p[3]) / ((vt_p[1] - vt_p[2]) * (vt_p[1] - vt_p[3]))
         + gm_p[2] * (vt - vt_p[1]) * (vt - vt_p[3]) / ((vt_p[2] - vt_p[1]) * (vt_p[2] - vt_p[3]))
         + gm_p[3] * (vt - vt_p[1]) * (vt - vt_p[2]) / ((vt_p[3] - vt_p[1]) * (vt_p[3] - vt_p[2]));
  endfunction

  // balance: the real code x with gscale gm(vt(x)) = Cs fclk (bisection; -1 or 512 when outside)
  function automatic real balance();
    real lo, hi, mid, target;
    target = CS / T_S;
    if (!loaded) return -1.0;
    if (gscale * gm_of(vt_of(0.0)) > target) return -1.0;
    if (gscale * gm_of(vt_of(511.0)) < target) return 512.0;
    lo = 0.0; hi = 511.0;
    repeat (50) begin
      mid = 0.5 * (lo + hi);
      if (gscale * gm_of(vt_of(mid)) > target) hi = mid; else lo = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // the scale that puts the balance at code x
  function automatic real scale_for(input real x);
    return (CS / T_S) / gm_of(vt_of(x));
  endfunction

  // integrator: one clk period's charge, taken a quarter period after the posedge (sc_clk high if on)
  bit pend = 0;
  real bal_now;
  always @(posedge clk) begin : period
    real s, c, g;
    #250;
    if (rst_int === 1'b1) q = 0.0;
    else begin
      s = (dvinv === 1'b1) ? -1.0 : 1.0;
      c = (chop === 1'b1) ? -1.0 : 1.0;
      g = loaded ? gscale * gm_of(vt_of(real'(code))) : 0.0;
      if (rep_en === 1'b1 && park !== 1'b1) q += T_S * g * (s * DV + c * VOSR);
      if (sc_clk === 1'b1) q -= CS * s * DV;
    end
    if (cmp_clk === 1'b1 && dvinv === 1'b1) begin pend = 1; bal_now = balance(); end
  end

  // decisions: the posedge that ends a pol 1 strobe
  always @(posedge clk)
    if (pend) begin
      pend = 0;
      #2;
      decisions++; bal_meas = bal_now; code_dec = code;
      -> decided;
    end
  always @(negedge rst_n) pend = 0;

  // comparator
  always @(posedge cmp_clk) begin : comparator
    real v;
    v = q / CI + VOSC + VNC * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
    #100 dec = (v > 0.0);
  end
endmodule

module tb_tunectl_model;
  localparam int NCORNER = 5;
  logic clk = 1'b0, rst_n = 1'bx, rst_r_extra = 1'b1, rst_r;
  logic cal_k = 1'b0, cal_0 = 1'b0;
  logic [15:0] iv_sar = 16'd0, iv_clamp = 16'd64, iv_drift = 16'd8, iv_cal = 16'd3000;
  int cases = 0, failures = 0;
  string failed[$];

  assign rst_r = rst_n & rst_r_extra;

  // the successive approximation at each corner; tt also takes the default interval
  tcm_loop #(.CORNER("tt"),      .SEED(11)) l_tt      (.clk, .rst_n, .cal(cal_0), .interval(iv_sar));
  tcm_loop #(.CORNER("ss_hot"),  .SEED(12)) l_ss_hot  (.clk, .rst_n, .cal(cal_0), .interval(iv_sar));
  tcm_loop #(.CORNER("ss_cold"), .SEED(13)) l_ss_cold (.clk, .rst_n, .cal(cal_0), .interval(iv_sar));
  tcm_loop #(.CORNER("ff_cold"), .SEED(14)) l_ff_cold (.clk, .rst_n, .cal(cal_0), .interval(iv_sar));
  tcm_loop #(.CORNER("ff_hot"),  .SEED(15)) l_ff_hot  (.clk, .rst_n, .cal(cal_0), .interval(iv_sar));
  // clamps at tt: CODE_MAX under the balance, CODE_MIN (and so CODE_RST) over it
  tcm_loop #(.CORNER("tt"), .SEED(21), .CODE_MAX(9'd300)) l_hi (.clk, .rst_n, .cal(cal_0), .interval(iv_clamp));
  tcm_loop #(.CORNER("tt"), .SEED(22), .CODE_MIN(9'd400), .CODE_RST(9'd400)) l_lo
           (.clk, .rst_n, .cal(cal_0), .interval(iv_clamp));
  // tracking a drift, cal during tracking, a second reset (tt)
  tcm_loop #(.CORNER("tt"), .SEED(31)) l_drift (.clk, .rst_n, .cal(cal_0), .interval(iv_drift));
  tcm_loop #(.CORNER("tt"), .SEED(32)) l_cal (.clk, .rst_n, .cal(cal_k), .interval(iv_cal));
  tcm_loop #(.CORNER("tt"), .SEED(33)) l_rst (.clk, .rst_n(rst_r), .cal(cal_0), .interval(iv_clamp));

  always #500 clk = ~clk;

  task automatic check(input string name, input bit ok, input string msg);
    if (ok) $display("PASS %s: %s", name, msg);
    else begin
      $display("FAIL %s: %s", name, msg);
      failures++;
      failed.push_back(name);
    end
  endtask

  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // reset: code 256, no wake, no flag, no gated clock, on every default-parameter loop
  function automatic bit reset_ok();
    return l_tt.code === 9'd256 && l_ss_hot.code === 9'd256 && l_ss_cold.code === 9'd256 &&
           l_ff_cold.code === 9'd256 && l_ff_hot.code === 9'd256 && l_drift.code === 9'd256 &&
           l_cal.code === 9'd256 && l_rst.code === 9'd256 && l_lo.code === 9'd400 && l_hi.code === 9'd256 &&
           {l_tt.rep_en, l_tt.locked, l_tt.clamped, l_tt.sc_clk, l_tt.cmp_clk, l_tt.rst_int, l_tt.park} === 7'b0 &&
           {l_rst.rep_en, l_rst.locked, l_rst.clamped, l_rst.sc_clk, l_rst.cmp_clk} === 5'b0;
  endfunction

  // ---- the successive approximation at one corner (code within one step, locked, not clamped) ----
  `define SAR_CASE(L, C) \
    begin : sar_``C \
      int k; real b; \
      k = 0; while (L.decisions < 9 && k < 2000) begin @(posedge clk); k++; end \
      #10; b = L.balance(); \
      $display("tunectl_sar_code_%s = %0d", `"C`", L.code); \
      $display("tunectl_sar_bal_%s = %.2f", `"C`", b); \
      check({"sar_", `"C`"}, L.loaded && L.decisions >= 9 && absr(real'(L.code) - b) <= 1.0 && L.locked === 1'b1 && \
            L.clamped === 1'b0, $sformatf("%s: code %0d, balance %.2f, locked %b, clamped %b, %0d decisions", \
            `"C`", L.code, b, L.locked, L.clamped, L.decisions)); \
    end

  initial begin
    int n_hold;
    bit ok;
    $timeformat(-6, 3, " us", 12);

    // ---- reset: asserted 200 ns after the start, held 20 periods with clk running, checked at every edge ----
    cases++;
    ok = 1; n_hold = 0;
    #200 rst_n = 1'b0;
    #1;
    repeat (40) begin @(clk); #1; if (!reset_ok()) ok = 0; n_hold++; end
    check("reset_first", ok, $sformatf("code 256 (400 for CODE_RST 400), rep_en, locked, clamped, clocks low at %0d edges of reset", n_hold));
    @(posedge clk); #300 rst_n = 1'b1;

    fork
      `SAR_CASE(l_tt, tt)
      `SAR_CASE(l_ss_hot, ss_hot)
      `SAR_CASE(l_ss_cold, ss_cold)
      `SAR_CASE(l_ff_cold, ff_cold)
      `SAR_CASE(l_ff_hot, ff_hot)

      begin : default_interval            // l_tt: interval 0, the sleep after the lock
        int k, sleep_n;
        // polled 5 ns after each posedge, so in the period that the decision (posedge + 2 ns) starts
        k = 0; while (l_tt.decisions < 9 && k < 2000) begin @(posedge clk); #5; k++; end
        sleep_n = 0; k = 0;
        while (l_tt.rep_en === 1'b0 && k < 10000) begin sleep_n++; @(posedge clk); #5; k++; end
        $display("tunectl_default_sleep_periods = %0d", sleep_n);
        check("default_interval", sleep_n == 4096 && l_tt.rep_en === 1'b1,
              $sformatf("interval 0: rep_en low for %0d periods after the lock (4096 expected)", sleep_n));
      end

      begin : clamp_high                  // CODE_MAX 300 under the tt balance
        int k; real b;
        k = 0; while (l_hi.decisions < 9 && k < 2000) begin @(posedge clk); k++; end
        #10; b = l_hi.balance();
        check("clamp_high_sar", b > 301.0 && l_hi.code === 9'd300 && l_hi.clamped === 1'b1 && l_hi.locked === 1'b0,
              $sformatf("balance %.2f over CODE_MAX 300: code %0d, clamped %b, locked %b", b, l_hi.code, l_hi.clamped, l_hi.locked));
        k = 0; while (l_hi.decisions < 10 && k < 2000) begin @(posedge clk); k++; end
        #10;
        check("clamp_high_track", l_hi.decisions >= 10 && l_hi.code === 9'd300 && l_hi.clamped === 1'b1 && l_hi.locked === 1'b0,
              $sformatf("after a tracking measurement: code %0d, clamped %b, locked %b", l_hi.code, l_hi.clamped, l_hi.locked));
      end

      begin : clamp_low                   // CODE_MIN 400 over the tt balance
        int k; real b;
        k = 0; while (l_lo.decisions < 9 && k < 2000) begin @(posedge clk); k++; end
        #10; b = l_lo.balance();
        check("clamp_low_sar", b < 399.0 && b >= 0.0 && l_lo.code === 9'd400 && l_lo.clamped === 1'b1 && l_lo.locked === 1'b0,
              $sformatf("balance %.2f under CODE_MIN 400: code %0d, clamped %b, locked %b", b, l_lo.code, l_lo.clamped, l_lo.locked));
        k = 0; while (l_lo.decisions < 10 && k < 2000) begin @(posedge clk); k++; end
        #10;
        check("clamp_low_track", l_lo.decisions >= 10 && l_lo.code === 9'd400 && l_lo.clamped === 1'b1 && l_lo.locked === 1'b0,
              $sformatf("after a tracking measurement: code %0d, clamped %b, locked %b", l_lo.code, l_lo.clamped, l_lo.locked));
      end

      begin : drift                       // gm down 0.05% a measurement for 40, then up for 40
        int k, c0, n_bad, moved_hi; real b, b0, b_hi, dmax;
        k = 0; while (l_drift.decisions < 9 && k < 2000) begin @(posedge clk); k++; end
        #10; b0 = l_drift.balance(); c0 = l_drift.code; dmax = 0.0; n_bad = 0;
        b_hi = b0; moved_hi = c0;
        for (int m = 0; m < 80; m++) begin
          l_drift.gscale = l_drift.gscale * ((m < 40) ? (1.0 - 5.0e-4) : (1.0 + 5.0e-4));
          k = 0; while (l_drift.decisions < 10 + m && k < 1000) begin @(posedge clk); k++; end
          #10;
          b = l_drift.bal_meas;
          if (l_drift.decisions < 10 + m) n_bad++;
          if (absr(real'(l_drift.code) - b) > dmax) dmax = absr(real'(l_drift.code) - b);
          if (absr(real'(l_drift.code) - b) > 1.0 || l_drift.locked !== 1'b1) n_bad++;
          if (b > b_hi) b_hi = b;
          if (l_drift.code > moved_hi) moved_hi = l_drift.code;
        end
        $display("tunectl_drift_balance_moved_codes = %.2f", b_hi - b0);
        $display("tunectl_drift_worst_error_codes = %.3f", dmax);
        check("drift_follow", n_bad == 0 && l_drift.decisions >= 89,
              $sformatf("80 measurements, balance %.2f -> %.2f -> %.2f: worst |code - balance| %.3f steps, %0d misses",
                        b0, b_hi, l_drift.bal_meas, dmax, n_bad));
        check("drift_moved", b_hi - b0 >= 3.0 && moved_hi - c0 >= $rtoi(b_hi - b0) - 1,
              $sformatf("code %0d up to %0d and back to %0d with the balance", c0, moved_hi, l_drift.code));
      end

      begin : cal_case                    // balance moved inside the block, then cal while asleep
        int k, c0, t_cal; real b, target; bit ok;
        k = 0; while (l_cal.decisions < 9 && k < 2000) begin @(posedge clk); k++; end
        repeat (10) @(posedge clk);
        #10; c0 = l_cal.code;
        target = real'({c0[8:4], 4'b0000}) + (c0[3] ? 3.4 : 12.4);
        l_cal.gscale = l_cal.scale_for(target);
        b = l_cal.balance();
        @(posedge clk); #100 cal_k = 1'b1; repeat (2) @(posedge clk); #100 cal_k = 1'b0;
        repeat (2) @(posedge clk); #10;
        ok = (l_cal.locked === 1'b0);
        t_cal = 3; k = 0;
        while (l_cal.locked !== 1'b1 && k < 1000) begin @(posedge clk); #1; t_cal++; k++; end
        $display("tunectl_cal_code = %0d", l_cal.code);
        $display("tunectl_cal_bal = %.2f", b);
        $display("tunectl_cal_periods = %0d", t_cal);
        check("cal_fine", ok && l_cal.locked === 1'b1 && absr(real'(l_cal.code) - b) <= 1.0 &&
              l_cal.code[8:4] == c0[8:4] && t_cal <= 1 + 32 + 4 * 40 + 3 * 16 + 3,
              $sformatf("code %0d, balance moved to %.2f, new code %0d, %0d periods from cal (at most %0d), locked fell %b",
                        c0, b, l_cal.code, t_cal, 1 + 32 + 4 * 40 + 3 * 16 + 3, ok));
      end

      begin : reset_again                 // reset again after a lock: code 256 at once and held
        int k, c0, n_hold; bit ok;
        k = 0; while (l_rst.locked !== 1'b1 && k < 2000) begin @(posedge clk); k++; end
        repeat (5) @(posedge clk);
        #10; c0 = l_rst.code;
        #200 rst_r_extra = 1'b0;
        #1; ok = (l_rst.code === 9'd256);
        n_hold = 0;
        repeat (20) begin @(clk); #1; if (l_rst.code !== 9'd256 ||
                                          {l_rst.rep_en, l_rst.locked, l_rst.clamped, l_rst.sc_clk, l_rst.cmp_clk} !== 5'b0) ok = 0;
                                    n_hold++; end
        check("reset_again", c0 != 256 && ok,
              $sformatf("locked at %0d, rst_n low: code 256, rep_en, locked, clamped, clocks low at %0d edges", c0, n_hold));
        @(posedge clk); #300 rst_r_extra = 1'b1;
      end
    join

    cases += NCORNER + 5;                 // sar x 5, default_interval, clamp_high, clamp_low, drift, cal; reset above
    $display("tunectl_cases = %0d", cases);
    $display("tunectl_failures = %0d", failures);
    foreach (failed[i]) $display("tunectl_fail_%s = 1", failed[i]);
    $finish;
  end
endmodule
