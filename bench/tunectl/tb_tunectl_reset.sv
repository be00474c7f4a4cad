// tb_tunectl_reset: unknown outputs of rtl/tunectl.sv after a reset from X on every input
//
// Method: clk toggles at 1 MHz from the start; rst_n, cal, interval and dec are X. rst_n is asserted
// after five periods; cal, interval and dec stay X through the first ten periods of reset, then cal
// and interval take known values; dec stays X until the first cmp_clk rising edge (the comparator's
// latch holds nothing before its first decision), then follows a comparator that calls every code
// above 300 too high. rst_n rises after twenty periods of reset. Every output bit is sampled at three
// points of each period (1 ns after each clk edge and a quarter period after the posedge, where the
// gated clocks are high), from 1 ns after rst_n falls to 1500 periods after it rises (the successive
// approximation, the lock and a few tracking measurements).
// Output: tunectl_unknown_outputs = N, the number of output bits (of 18) seen X or Z at any sample;
// $fatal (non-zero exit) when N > 0, after the line.
//   iverilog -g2012 -o tb.vvp rtl/tunectl.sv bench/tunectl/tb_tunectl_reset.sv && vvp -n tb.vvp
`timescale 1ns/1ps

module tb_tunectl_reset;
  logic clk = 1'b0, rst_n, cal, dec;
  logic [15:0] interval;
  logic sc_clk, chop, dvinv, rep_en, rst_int, cmp_clk, park, locked, clamped;
  logic [8:0] code;
  logic [17:0] seen = '0;          // output bits seen X or Z
  int samples = 0, strobes = 0;
  bit watching = 0;

  tunectl dut (.*);

  always #500 clk = ~clk;

  initial begin rst_n = 1'bx; cal = 1'bx; dec = 1'bx; interval = 16'hxxxx; end

  // comparator: X until its first decision, then 1 (too high) for codes above 300
  always @(posedge cmp_clk) begin
    strobes++;
    #100 dec = ((dvinv ? 1'b1 : 1'b0) ^ (code > 9'd300));
  end

  function automatic logic [17:0] outs();
    return {sc_clk, chop, dvinv, rep_en, rst_int, cmp_clk, park, code, locked, clamped};
  endfunction

  task automatic sample();
    logic [17:0] o;
    o = outs();
    samples++;
    for (int i = 0; i < 18; i++) if (o[i] === 1'bx || o[i] === 1'bz) seen[i] = 1'b1;
  endtask

  always @(posedge clk) if (watching) begin #1 sample(); #249 sample(); end
  always @(negedge clk) if (watching) begin #1 sample(); end

  initial begin
    int n;
    repeat (5) @(posedge clk);
    #300 rst_n = 1'b0;
    #1 sample();
    watching = 1;
    repeat (10) @(posedge clk);
    #100 cal = 1'b0; interval = 16'd16;
    repeat (10) @(posedge clk);
    #300 rst_n = 1'b1;
    repeat (1500) @(posedge clk);
    #600 watching = 0;
    n = 0;
    for (int i = 0; i < 18; i++) n += seen[i];
    $display("tunectl_reset_samples = %0d", samples);
    $display("tunectl_reset_strobes = %0d", strobes);
    $display("tunectl_reset_code_end = %0d", code);
    $display("tunectl_unknown_outputs = %0d", n);
    if (n > 0) $fatal(1, "FAIL: %0d output bits X or Z after reset (mask %b: sc_clk chop dvinv rep_en rst_int cmp_clk park code[8:0] locked clamped)", n, seen);
    $finish;
  end
endmodule
