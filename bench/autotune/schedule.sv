// schedule: the clock counts of tunectl's sequence, from Icarus alone, for the autotune bench
// (bench/autotune/autotune.py). The sequence's lengths do not depend on the decisions, so a constant dec
// gives the times at which the transistor run locks and wakes; autotune.py sets its transient by them
// and fails a run whose lock or wakes fall elsewhere. Clock and reset as in bench/autotune/lock.sp:
// rising edges at TCLK/2 + n TCLK, rst_n rising at TRST. Prints "sched locked T", "sched strobe T", "sched wake T" and "sched sleep T" (ns).
`timescale 1ns/1ps
module schedule #(
  parameter logic [15:0] INTERVAL = 16'd64,
  parameter real TCLK_NS = 1000.0,
  parameter real TRST_NS = 2250.0,
  parameter int unsigned NH = 8, T_WAKE = 32, T_DAC = 16
);
  logic clk = 1'b0, rst_n = 1'b0;
  logic [17:0] out_vec;
  int wakes = 0;
  tunectl_cosim #(.INTERVAL(INTERVAL), .NH(NH), .T_WAKE(T_WAKE), .T_DAC(T_DAC)) dut (.in_vec({clk, rst_n, 1'b0, 1'b0}), .out_vec(out_vec));
  initial begin
    #(TCLK_NS / 2);
    forever begin
      clk = 1'b1; #(TCLK_NS / 2);
      clk = 1'b0; #(TCLK_NS / 2);
    end
  end
  initial begin
    #(TRST_NS) rst_n = 1'b1;
  end
  always @(posedge out_vec[10]) $display("sched locked %0.3f", $realtime);
  always @(posedge out_vec[11]) if ($realtime > TRST_NS) $display("sched strobe %0.3f", $realtime);
  always @(posedge out_vec[13]) $display("sched wake %0.3f", $realtime);
  always @(negedge out_vec[13]) if ($realtime > TRST_NS) begin
    $display("sched sleep %0.3f", $realtime);
    wakes = wakes + 1;
    if (wakes == 2) #(TCLK_NS) $finish;
  end
  initial begin
    #(TCLK_NS * 20000) $display("sched timeout");
    $finish;
  end
endmodule
