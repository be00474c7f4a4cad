// tb_tunectl: self-checking Icarus bench of rtl/tunectl.sv (sequence timing, decisions, clamps, cal).
//
// Method: three loops, each a tunectl with an ideal comparator (err = code - bal in code units, dec = 1
// when err (inverted by dvinv) plus an offset off is above 0, set 100 ns after cmp_clk rises), run
// from one 1 MHz clock: loop A with the default parameters, loop B with CODE_MIN = 40, CODE_MAX = 400,
// loop C with short counts (NH 3, T_WAKE 5, T_DAC 4, T_RST 1, T_PARK 3) for the checker and lock time.
// Each loop's checker samples every period (sc_clk and cmp_clk at a quarter period, all low at three
// quarters, the flops just after the posedge) and checks against its own model of the controller:
//   - the shape of every integration: T_RST periods of rst_int, NH with chop 0, T_PARK parked (park
//     high, no sc_clk, no rst_int, chop 1, rep_en high), NH with chop 1, sc_clk in all but the parked
//     ones, then one strobe period (cmp_clk, no sc_clk), dvinv constant, pol 1 right after pol 0;
//   - park low everywhere else: a run of park starts only after T_RST + NH periods of the integration
//     and lasts T_PARK periods unless a cal cuts it short;
//   - the wait before each measurement (T_WAKE after a wake or a cal, T_DAC after a trial code), rst_int
//     high through it and the T_RST after it (one run of rst_int), T_RST alone before pol 1, and
//     every sleep (interval periods, 0 = 4096), no clock or reset while rep_en is low;
//   - at every posedge the code, locked and clamped that the decisions, the clamps and cal give;
//   - no unknown output from rst_n on, with X on every input before rst_n.
// The directed sequence then checks the SAR result against floor(bal), the lock time, the clamps, the
// tracking steps and dead band, cal ignored during the SAR, cal from sleep, from a measurement and
// (loop C) from a park, which it cuts short.
//   iverilog -g2012 -o build/dev_tunectl/tb_tunectl.vvp rtl/tunectl.sv dev/tunectl/tb_tunectl.sv
//   vvp build/dev_tunectl/tb_tunectl.vvp       (prints PASS or FAIL lines, $fatal on any failure)
`timescale 1ns/1ps

module loop #(
  parameter string NAME = "A",
  parameter int unsigned NH = 8, T_WAKE = 32, T_DAC = 16, T_RST = 2, T_PARK = 1,
  parameter logic [8:0] CODE_MIN = 9'd0, CODE_MAX = 9'd511, CODE_RST = 9'd256
) (input logic clk, rst_n, cal, input logic [15:0] interval, input real bal, off);
  logic sc_clk, chop, dvinv, rep_en, rst_int, cmp_clk, park, locked, clamped, dec;
  logic [8:0] code;
  int errors = 0;
  int fine_starts = 0, decisions = 0, long_sleeps = 0, parks = 0, cut_parks = 0, cut_len = 0, waits = 0;

  tunectl #(.NH(NH), .T_WAKE(T_WAKE), .T_DAC(T_DAC), .T_RST(T_RST), .T_PARK(T_PARK),
            .CODE_MIN(CODE_MIN), .CODE_MAX(CODE_MAX), .CODE_RST(CODE_RST)) dut (.*);

  // ideal comparator with an offset (in code units)
  initial dec = 1'bx;
  always @(posedge cmp_clk) begin : comparator
    real err;
    err = real'(code) - bal;
    #100 dec = ((dvinv ? -err : err) + off) > 0.0;
  end

  task automatic fail(input string msg);
    errors++;
    if (errors <= 20) $display("FAIL %s t=%t: %s", NAME, $realtime, msg);
  endtask

  function automatic logic [8:0] clampc(input int x);
    return (x < CODE_MIN) ? CODE_MIN : (x > CODE_MAX) ? CODE_MAX : 9'(x);
  endfunction

  // ---- per-period records (ring) ----
  localparam int R = 256;
  logic r_sc[R], r_cmp[R], r_rst[R], r_chop[R], r_pol[R], r_rep[R], r_park[R];
  int   n = -1;                  // period index since reset release (the period a posedge starts)
  logic running = 0;
  always @(posedge rst_n) running <= 1;
  always @(negedge rst_n) begin running <= 0; n = -1; end

  // X check on every output from rst_n low on
  always @(negedge clk or posedge clk)
    if (rst_n === 1'b0 || running)
      if ((^{sc_clk, chop, dvinv, rep_en, rst_int, cmp_clk, park, code, locked, clamped}) === 1'bx)
        fail($sformatf("unknown output %b %b %b %b %b %b %b %b %b %b", sc_clk, chop, dvinv, rep_en, rst_int, cmp_clk, park,
                       code, locked, clamped));

  // ---- model of the decisions (mode 0 full, 1 fine, 2 tracking) ----
  int mode; logic [8:0] m_sar; int m_bit; logic m_d0, m_calq, m_calqq, m_locked, m_clamped;
  logic [8:0] m_code;
  logic dec_e, cal_e;
  int sleep_run, settle_run, sleep_len_exp, park_run; logic fine_pending, first;

  always @(posedge clk) begin : tick
    logic [8:0] code_p; logic go, valid, th, push; int tr;
    dec_e = dec; cal_e = cal;
    if (running) begin
      #1;
      n++;
      code_p = m_code;
      go = m_calq & ~m_calqq & (mode == 2);
      m_calqq = m_calq; m_calq = cal_e;
      if (n == 0) begin                                  // IDLE -> first trial
        mode = 0; m_sar = 9'h100; m_bit = 8; m_code = clampc(256); m_locked = 0; m_clamped = 0;
        sleep_run = 0; settle_run = 0; park_run = 0; fine_pending = 0; first = 1;
      end else if (go) begin                             // fine recalibration starts
        mode = 1; m_sar = {code_p[8:4], 4'b1000}; m_bit = 3; m_code = clampc(m_sar); m_locked = 0;
        fine_pending = 1; fine_starts++;
      end else if (r_cmp[(n-1)%R] && !r_pol[(n-1)%R]) begin
        m_d0 = dec_e;
      end else if (r_cmp[(n-1)%R] && r_pol[(n-1)%R]) begin  // a decision
        decisions++;
        valid = m_d0 ^ dec_e; th = m_d0;
        push = valid & (th ? (code_p == CODE_MIN) : (code_p == CODE_MAX));
        m_clamped = push;
        if (mode == 2) begin
          if (valid && !push) m_code = th ? code_p - 1 : code_p + 1;
          m_locked = !push;
        end else begin
          tr = (valid && th) ? (m_sar & ~(9'd1 << m_bit)) : m_sar;
          if (m_bit == 0) begin m_code = clampc(tr); mode = 2; m_locked = !push; end
          else begin tr = tr | (1 << (m_bit - 1)); m_sar = 9'(tr); m_bit--; m_code = clampc(tr); end
        end
        sleep_len_exp = (interval == 0) ? 4096 : interval;
      end
      if (code !== m_code) fail($sformatf("code %0d, model %0d", code, m_code));
      if (locked !== m_locked) fail($sformatf("locked %b, model %b", locked, m_locked));
      if (clamped !== m_clamped) fail($sformatf("clamped %b, model %b", clamped, m_clamped));
      // registered outputs of period n; gated clocks sampled at a quarter period
      r_rst[n%R] = rst_int; r_chop[n%R] = chop; r_pol[n%R] = dvinv; r_rep[n%R] = rep_en; r_park[n%R] = park;
      #249;
      r_sc[n%R] = sc_clk; r_cmp[n%R] = cmp_clk;
      check_period(n);
      #500;
      if (sc_clk !== 1'b0 || cmp_clk !== 1'b0) fail("gated clock high in the low half");
    end
  end

  task automatic check_period(input int m);
    int k, L, Lr, j;
    logic sc = r_sc[m%R], cm = r_cmp[m%R], rs = r_rst[m%R], rp = r_rep[m%R], pk = r_park[m%R];
    if (m == 0) begin
      if (!rp) fail("rep_en low in the first period after reset");
      if (pk) fail("park high in the first period after reset");
      return;
    end
    if (!rp && (sc || cm || rs)) fail("clock or reset while rep_en is low");
    if (rp && !cm && !sc && !pk) fail("no sc_clk while awake outside a strobe or a park");
    // park: only parked periods have it, and those have no sc_clk, no rst_int, no strobe, chop 1, rep_en
    if (pk && (sc || rs || cm || !r_chop[m%R] || !rp)) fail("parked period with sc_clk, rst_int, cmp_clk, chop 0 or rep_en low");
    if (pk && !r_park[(m-1)%R]) begin                    // a park starts: after T_RST + NH of this integration
      parks++;
      for (k = 1; k <= NH; k++) begin
        j = m - k;
        if (!r_sc[j%R] || r_rst[j%R] || !r_rep[j%R] || r_cmp[j%R] || r_park[j%R] || r_chop[j%R] ||
            r_pol[j%R] !== r_pol[m%R])
          fail($sformatf("period %0d before a park is not a chop 0 integration period", k));
      end
      if (!r_rst[(m - NH - 1)%R]) fail("park not T_RST + NH periods after an integrator reset");
    end
    if (pk) begin
      park_run++;
      if (park_run > T_PARK) fail($sformatf("parked %0d periods, more than T_PARK = %0d", park_run, T_PARK));
    end else begin                                       // a park ends: T_PARK long unless a cal cut it
      if (park_run > 0 && park_run != T_PARK) begin
        if (!fine_pending) fail($sformatf("parked %0d periods, expected T_PARK = %0d", park_run, T_PARK));
        else begin cut_parks++; cut_len = park_run; end
      end
      park_run = 0;
    end
    if (cm && (sc || rs || !r_chop[m%R])) fail("strobe period with sc_clk, rst_int or chop 0");
    // sleep: count; at wake compare with interval (unless a cal cut it short)
    if (!rp) sleep_run++;
    else begin
      if (sleep_run > 0 && !fine_pending && sleep_run != sleep_len_exp)
        fail($sformatf("slept %0d periods, expected %0d", sleep_run, sleep_len_exp));
      if (sleep_run == 4096) long_sleeps++;
      sleep_run = 0;
    end
    if (rp && !rs && r_rst[(m-1)%R]) begin               // rst_int falls: an integration starts
      // the run of rst_int before m: T_RST, after the wait (wake or DAC settle) for pol 0
      Lr = 0; j = m - 1;
      while (Lr < 400 && j >= 0 && r_rep[j%R] && r_rst[j%R]) begin Lr++; j--; end
      if (r_pol[m%R]) begin
        if (Lr != T_RST || !(j >= 0 && r_cmp[j%R] && !r_pol[j%R]))
          fail($sformatf("pol 1 integration not T_RST periods of rst_int after the pol 0 strobe (%0d)", Lr));
      end else begin
        L = Lr - T_RST; waits++;
        if (fine_pending) begin
          if (L < T_WAKE) fail($sformatf("waited %0d periods after cal, expected %0d", L, T_WAKE));
          fine_pending = 0;
        end else if (j >= 0 && r_cmp[j%R]) begin
          if (L != T_DAC) fail($sformatf("waited %0d periods after a trial code, expected %0d", L, T_DAC));
        end else if (L != T_WAKE) fail($sformatf("waited %0d periods after wake, expected %0d", L, T_WAKE));
      end
    end
    if (cm) begin                                        // a strobe: the integration behind it
      if (r_park[m%R]) fail("park high in the strobe period");
      for (k = 1; k <= 2 * NH + T_PARK; k++) begin       // NH with chop 1, T_PARK parked, NH with chop 0
        j = m - k;
        if (k > NH && k <= NH + T_PARK) begin
          if (!r_park[j%R] || r_sc[j%R] || r_rst[j%R] || !r_rep[j%R] || r_cmp[j%R] || !r_chop[j%R] ||
              r_pol[j%R] !== r_pol[m%R])
            fail($sformatf("parked period %0d before the strobe is wrong", k));
        end else if (r_park[j%R] || !r_sc[j%R] || r_rst[j%R] || !r_rep[j%R] || r_cmp[j%R] ||
                     r_pol[j%R] !== r_pol[m%R] || r_chop[j%R] !== (k <= NH))
          fail($sformatf("integration period %0d before the strobe is wrong", k));
      end
      for (k = 2 * NH + T_PARK + 1; k <= 2 * NH + T_PARK + T_RST; k++) begin
        j = m - k;
        if (!r_rst[j%R] || !r_sc[j%R] || r_chop[j%R] || r_park[j%R] || r_pol[j%R] !== r_pol[m%R])
          fail($sformatf("reset period %0d before the strobe is wrong", k));
      end
      if (r_pol[m%R] && r_rst[(m - 2 * NH - T_PARK - T_RST - 1)%R]) fail("rst_int longer than T_RST");
    end
  endtask
endmodule

module tb_tunectl;
  logic clk, rst_n, cal_a, cal_b, cal_c;
  logic [15:0] int_a, int_b, int_c;
  real bal_a = 300.4, off_a = 0.0, bal_b = 450.3, off_b = 0.0, bal_c = 123.7, off_c = 0.0;
  int failures = 0;

  logic rst_nb, rst_b_extra = 1'b1;
  assign rst_nb = rst_n & rst_b_extra;
  loop #(.NAME("A")) la (.clk, .rst_n, .cal(cal_a), .interval(int_a), .bal(bal_a), .off(off_a));
  loop #(.NAME("B"), .CODE_MIN(9'd40), .CODE_MAX(9'd400)) lb
       (.clk, .rst_n(rst_nb), .cal(cal_b), .interval(int_b), .bal(bal_b), .off(off_b));
  loop #(.NAME("C"), .NH(3), .T_WAKE(5), .T_DAC(4), .T_RST(1), .T_PARK(3)) lc
       (.clk, .rst_n, .cal(cal_c), .interval(int_c), .bal(bal_c), .off(off_c));

  task automatic check(input string what, input logic ok);
    if (ok) $display("PASS %s", what);
    else begin $display("FAIL %s", what); failures++; end
  endtask

  // inputs change 100 ns after a posedge, never at it
  task automatic periods(input int k); repeat (k) @(posedge clk); #100; endtask
  // run measurements until loop a's/b's decision count reaches target
  task automatic wait_dec_a(input int k); int t; t = la.decisions + k; while (la.decisions < t) @(posedge clk); #2; endtask
  task automatic wait_dec_b(input int k); int t; t = lb.decisions + k; while (lb.decisions < t) @(posedge clk); #2; endtask

  always #500 if (clk !== 1'bx) clk = ~clk;
  // watchdog: the run takes 7.3 ms; a controller that never parks, wakes or locks would hang a wait
  initial begin #200_000_000; $fatal(1, "FAIL: watchdog, 200 ms without the end of the sequence"); end

  int t0, tl, tl_a, tl_c, t0_c, prev, steps_ok, holds_ok;
  initial begin
    // X on every input, then reset with X still on all but rst_n
    $timeformat(-6, 3, " us", 12);
    clk = 1'bx; rst_n = 1'bx; cal_a = 1'bx; cal_b = 1'bx; cal_c = 1'bx; int_a = 'x; int_b = 'x; int_c = 'x;
    #2000 rst_n = 1'b0;
    #1000;
    check("reset: outputs known with X on clk, cal, dec and interval",
          (^{la.sc_clk, la.chop, la.dvinv, la.rep_en, la.rst_int, la.cmp_clk, la.park, la.code, la.locked, la.clamped,
             lb.sc_clk, lb.chop, lb.dvinv, lb.rep_en, lb.rst_int, lb.cmp_clk, lb.park, lb.code, lb.locked, lb.clamped,
             lc.sc_clk, lc.chop, lc.dvinv, lc.rep_en, lc.rst_int, lc.cmp_clk, lc.park, lc.code, lc.locked, lc.clamped})
           !== 1'bx);
    clk = 1'b0;
    #5000;
    check("reset: code = CODE_RST, locked = clamped = rep_en = park = 0, clocks low",
          la.code == 9'd256 && !la.locked && !la.clamped && !la.rep_en && !la.sc_clk && !la.cmp_clk &&
          !la.rst_int && !la.park && lb.code == 9'd256 && !lb.park && !lc.park);
    cal_a = 0; cal_b = 0; cal_c = 0; int_a = 16'd64; int_b = 16'd64; int_c = 16'd16;
    @(posedge clk); #300 rst_n = 1'b1;
    // full SAR; a cal pulse in the middle of it is ignored
    // a measurement is 2 (T_RST + 2 NH + T_PARK + 1) periods: 40 for A, 22 for C
    t0 = 0; tl_a = -1; t0_c = 0; tl_c = -1;
    fork
      begin periods(200); cal_a = 1; periods(1); cal_a = 0; end
      begin while (!la.locked) begin @(posedge clk); #1; t0++; end tl_a = t0; end
      begin while (!lc.locked) begin @(posedge clk); #1; t0_c++; end tl_c = t0_c; end
    join
    #2;
    check($sformatf("A: SAR locks at floor(300.4) = 300: code %0d", la.code), la.code == 300);
    check($sformatf("A: lock time %0d periods from rst_n (expected 1 + T_WAKE + 9*40 + 8*T_DAC = 521)", tl_a), tl_a == 521);
    check($sformatf("C: SAR locks at floor(123.7) = 123: code %0d", lc.code), lc.code == 123);
    check($sformatf("C: lock time %0d periods from rst_n (NH 3, T_RST 1, T_PARK 3: expected 1 + T_WAKE + 9*22 + 8*T_DAC = 236)", tl_c),
          tl_c == 236);
    check("A: cal during the full SAR ignored (no fine start)", la.fine_starts == 0);
    check($sformatf("B: balance 450.3 above CODE_MAX 400: code %0d clamped %b locked %b", lb.code, lb.clamped, lb.locked),
          lb.code == 400 && lb.clamped && !lb.locked);
    // tracking, A: balance moves up by 2.8 steps; B: balance back inside the span
    bal_a = 303.2; bal_b = 380.6;
    wait_dec_b(1);
    check($sformatf("B: first decision inside the span clears clamped, sets locked (code %0d)", lb.code),
          lb.code == 399 && !lb.clamped && lb.locked);
    while (la.decisions < 9 + 3) @(posedge clk);
    #2;
    check($sformatf("A: tracking steps one a measurement: code %0d after 3 (expected 303)", la.code), la.code == 303);
    wait_dec_a(2);
    check($sformatf("A: no dead band: dithers about 303.2, code %0d", la.code), la.code == 303 || la.code == 304);
    // dead band: an offset of 1 step holds the code
    off_a = 1.0; prev = la.code; holds_ok = 1;
    repeat (3) begin wait_dec_a(1); if (la.code != prev || !la.locked) holds_ok = 0; end
    check($sformatf("A: dead band (offset 1 step, |err| < 1) holds code %0d, locked", la.code), holds_ok);
    off_a = 0.0;
    // B: clamp at CODE_MIN by a reset with the balance below it
    bal_b = 10.7; @(posedge clk); #300 rst_b_extra = 0; periods(2); #200 rst_b_extra = 1;
    wait_dec_b(9);
    check($sformatf("B: balance 10.7 below CODE_MIN 40: code %0d clamped %b locked %b", lb.code, lb.clamped, lb.locked),
          lb.code == 40 && lb.clamped && !lb.locked);
    wait_dec_b(1);
    check("B: tracking at CODE_MIN and too high stays clamped", lb.code == 40 && lb.clamped && !lb.locked);
    // cal from sleep: fine SAR of the last four bits
    bal_a = 297.6;
    while (la.rep_en) @(posedge clk);
    periods(5); cal_a = 1; periods(3); cal_a = 0;     // a pulse of 3 periods acts once
    periods(2); #2;
    check($sformatf("A: cal: locked falls, code = {code[8:4], 1000} = %0d", la.code), !la.locked && la.code == 9'b100101000);
    t0 = 0; while (!la.locked) begin @(posedge clk); #1; t0++; end
    // cal sampled at posedge P1, fine start at P2, locked 240 periods later: 241 from P1; t0 counts from P5
    check($sformatf("A: fine SAR gives floor(297.6) = 297: code %0d, locked %0d periods after the posedge that samples cal (1 + T_WAKE + 4*40 + 3*T_DAC = 241)",
          la.code, t0 + 4), la.code == 297 && t0 + 4 == 241 && la.fine_starts == 1);
    // cal in the middle of a tracking measurement: aborts it, fine SAR
    bal_a = 299.3;
    while (!la.rst_int) @(posedge clk);
    periods(5); cal_a = 1; periods(1); cal_a = 0;
    t0 = 0; periods(1); while (!la.locked) @(posedge clk); #2;
    check($sformatf("A: cal during a measurement: fine SAR gives 299: code %0d", la.code), la.code == 299 && la.fine_starts == 2);
    // default interval: 0 means 4096 periods of sleep (checked by the loop's checker)
    int_a = 16'd0; wait_dec_a(2);
    check($sformatf("A: interval 0 sleeps 4096 periods (%0d such sleep checked)", la.long_sleeps), la.long_sleeps == 1);
    // C: cal in the second of its three parked periods ends the park there, fine SAR
    bal_c = 120.2;
    @(posedge lc.park); #100 cal_c = 1; periods(1); cal_c = 0;
    periods(2); #2;
    check($sformatf("C: cal during a park: park low at the fine start, the park cut to %0d periods (expected 2)", lc.cut_len),
          !lc.park && lc.fine_starts == 1 && lc.cut_parks == 1 && lc.cut_len == 2);
    while (!lc.locked) @(posedge clk); #2;
    check($sformatf("C: fine SAR after the cut park gives floor(120.2) = 120: code %0d", lc.code), lc.code == 120);
    if (la.errors) $display("FAIL A: %0d checker failures", la.errors);
    if (lb.errors) $display("FAIL B: %0d checker failures", lb.errors);
    if (lc.errors) $display("FAIL C: %0d checker failures", lc.errors);
    check($sformatf("parks checked: A %0d, B %0d, C %0d (one an integration)", la.parks, lb.parks, lc.parks),
          la.parks >= 2 * la.decisions && lb.parks >= 2 * lb.decisions && lc.parks >= 2 * lc.decisions);
    check($sformatf("waits checked: A %0d, B %0d, C %0d (one a measurement)", la.waits, lb.waits, lc.waits),
          la.waits >= la.decisions && lb.waits >= lb.decisions && lc.waits >= lc.decisions);
    failures += la.errors + lb.errors + lc.errors;
    $display("decisions: A %0d, B %0d, C %0d; periods run %0d", la.decisions, lb.decisions, lc.decisions, la.n);
    if (failures) $fatal(1, "FAIL: %0d failures", failures);
    $display("PASS: all checks");
    $finish;
  end
endmodule
