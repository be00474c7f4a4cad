// tunectl_cosim: tunectl behind one input and one output vector, for ngspice's d_cosim with Icarus
// (kit-notes, ngspice). In the a-device the bits are listed MSB first:
//   in_vec  = {clk, rst_n, cal, dec}
//   out_vec = {park, sc_clk, chop, dvinv, rep_en, rst_int, cmp_clk, locked, clamped, code[8:0]}
// interval is the parameter INTERVAL; the other parameters pass through to tunectl, so a bench sets
// them with iverilog -P (e.g. -Ptunectl_cosim.CODE_MAX=400).
`timescale 1ns/1ps
module tunectl_cosim #(
  parameter logic [15:0] INTERVAL = 16'd64,
  parameter int unsigned NH = 8, T_WAKE = 32, T_DAC = 16, T_RST = 2, T_PARK = 1,
  parameter logic [8:0]  CODE_MIN = 9'd0, CODE_MAX = 9'd511, CODE_RST = 9'd256
) (
  input  logic [3:0]  in_vec,
  output logic [17:0] out_vec
);
  tunectl #(.NH(NH), .T_WAKE(T_WAKE), .T_DAC(T_DAC), .T_RST(T_RST), .T_PARK(T_PARK),
            .CODE_MIN(CODE_MIN), .CODE_MAX(CODE_MAX), .CODE_RST(CODE_RST)) u_tunectl (
    .clk(in_vec[3]), .rst_n(in_vec[2]), .cal(in_vec[1]), .interval(INTERVAL), .dec(in_vec[0]),
    .sc_clk(out_vec[16]), .chop(out_vec[15]), .dvinv(out_vec[14]), .rep_en(out_vec[13]),
    .rst_int(out_vec[12]), .cmp_clk(out_vec[11]), .locked(out_vec[10]), .clamped(out_vec[9]),
    .code(out_vec[8:0]), .park(out_vec[17]));
endmodule
