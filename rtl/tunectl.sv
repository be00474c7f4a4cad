// tunectl: the auto-mode controller of Cirtri (Cirtri architecture, "Automatic tuning (auto mode)").
//
// It sequences the master-slave loop (replica bdota against Cs at fclk, active integrator, clocked
// comparator in tune_sc and tune_cmp), runs a successive approximation of the 9-bit DAC code after
// rst_n and a fine one of the last four bits after cal, then tracks one step at a time.
//
// Clock clk = clk_ref; every output is a flop that changes at posedge clk except the two gated clocks,
// sc_clk = clk & sc_en and cmp_clk = clk & strobe, whose enables are taken by negedge flops from the
// next-state logic (an ICG's job: the enable settles while clk is low, so the AND cannot glitch). The
// next state depends only on flops (cal is registered twice before it acts), never on dec or interval
// straight from the pins, so the enables are settled half a period before they are sampled.
//
// rst_int is also high through every wake and DAC settle. One integration (pol = dvinv): rst_int high
// for T_RST periods, then NH periods with chop = 0, T_PARK
// periods parked (park high, sc_clk held low, chop swapped), NH with chop = 1 (sc_clk runs: high = SC
// phase 1, low = phase 2), then the strobe period (sc_clk low, cmp_clk high in its first half: the
// comparator decides at the end of the last phase 2); dec is sampled at the posedge that ends the
// strobe period. A measurement is pol 0 then pol 1: 2 (T_RST + 2 NH + T_PARK + 1) periods.
// d0 != d1: valid, too_high = d0; d0 == d1: dead band.
//
// Successive approximation (one-hot trial mask tbit over sar): trial = sar with bit k set, applied as
// code = clamp(trial) into [CODE_MIN, CODE_MAX]; too high clears bit k, too low or dead band keeps it.
// The first trial follows T_WAKE periods, each later one T_DAC. The full one starts at 9'h100 with
// bit 8, the fine one (cal while tracking) at {code[8:4], 4'b1000} with bit 3 and T_WAKE. cal during
// either approximation is ignored; cal acts on its rising edge (a level held high acts once).
// Tracking: sleep interval periods (0 means 4096), wake T_WAKE, one measurement, code -1 if too high,
// +1 if too low, hold in the dead band, inside the clamps; sleep again.
// Flags (W8): a valid decision at CODE_MAX and too low or at CODE_MIN and too high sets clamped and
// clears locked; any other decision clears clamped, and, once an approximation has ended, sets locked.
// Parameters: NH, T_WAKE, T_DAC, T_RST from 1 to 65535; CODE_MIN <= CODE_RST <= CODE_MAX. CODE_RST is
// the code held in reset; the first trial is clamp(256), T_WAKE periods after the first posedge.
// The first period after rst_n has rep_en high but may miss its sc_clk pulse (its enable flop is held
// in reset until rst_n rises); it is the first of the T_WAKE periods.
`timescale 1ns/1ps
module tunectl #(
  parameter int unsigned NH       = 8,    // periods in each half of an integration (chop 0, chop 1)
  parameter int unsigned T_WAKE   = 32,   // periods from rep_en rising to the first integrator reset
  parameter int unsigned T_DAC    = 16,   // periods from a code change to the next measurement
  parameter int unsigned T_RST    = 2,    // periods of rst_int per integration
  parameter int unsigned T_PARK   = 1,    // periods parked at the chop swap
  parameter logic [8:0]  CODE_MIN = 9'd0,   // lowest code applied (the DAC designer's vt_lo)
  parameter logic [8:0]  CODE_MAX = 9'd511, // highest code applied (vt_hi)
  parameter logic [8:0]  CODE_RST = 9'd256  // code held in reset (mid-span, W8)
) (
  input  logic        clk,       // clk_ref, 1 MHz or 0.5 MHz
  input  logic        rst_n,     // asynchronous, active low
  input  logic        cal,       // fine recalibration request (level or pulse, sampled at posedge)
  input  logic [15:0] interval,  // tracking sleep in periods, 0 = 4096
  input  logic        dec,       // comparator: 1 = intp > intn
  output logic        sc_clk,    // SC clock: high = phase 1, low = phase 2
  output logic        chop,      // replica chopper
  output logic        dvinv,     // dv inverted (pol)
  output logic        rep_en,    // replica and tune_sc awake
  output logic        rst_int,   // integrator reset
  output logic        cmp_clk,   // comparator clock, decides at its rising edge
  output logic        park,      // replica's output parked and sc_clk held while chop swaps
  output logic [8:0]  code,      // DAC code
  output logic        locked,
  output logic        clamped
);
  typedef enum logic [2:0] {S_IDLE, S_SLEEP, S_SETTLE, S_RST, S_INT, S_PARK, S_STB} state_t;
  typedef enum logic [1:0] {M_FULL, M_FINE, M_TRACK} mode_t;

  // a state lasts the count it is loaded with: it ends in the period where cnt = 1
  localparam logic [15:0] L_WAKE = 16'(T_WAKE);
  localparam logic [15:0] L_DAC  = 16'(T_DAC);
  localparam logic [15:0] L_RST  = 16'(T_RST);
  localparam logic [15:0] L_HALF = 16'(NH);
  localparam logic [15:0] L_PARK = 16'(T_PARK);

  function automatic logic [8:0] clamp(input logic [8:0] x);
    if (x < CODE_MIN)      return CODE_MIN;
    else if (x > CODE_MAX) return CODE_MAX;
    else                   return x;
  endfunction

  state_t      st, st_d;
  mode_t       mode, mode_d;
  logic [15:0] cnt, cnt_d;
  logic [8:0]  sar, sar_d, tbit, tbit_d, code_d, trial;
  logic        load;                  // code_d = clamp(trial)
  logic        pol_d, d0, d0_d, chop_d, locked_d, clamped_d;
  logic        cal_q, cal_qq, cal_go;
  logic        sc_en_n, cmp_en_n;

  wire        cnt_end  = (cnt == 16'd1);
  wire        last_bit = tbit[0];
  wire [8:0]  fine_0   = {code[8:4], 4'b1000};   // first trial of the fine approximation
  wire        at_min   = (code == CODE_MIN);
  wire        at_max   = (code == CODE_MAX);
  wire        valid    = d0 ^ dec;         // meaningful in S_STB with pol = 1
  wire        too_high = d0;
  wire        push     = valid & (too_high ? at_min : at_max);
  wire [15:0] sleep_l  = interval | {3'b000, interval == 16'd0, 12'h000};  // 0 -> 4096
  assign cal_go = cal_q & ~cal_qq & (mode == M_TRACK);

  always_comb begin
    st_d = st; mode_d = mode; cnt_d = cnt - 16'd1; sar_d = sar; tbit_d = tbit; code_d = code;
    pol_d = dvinv; d0_d = d0; chop_d = chop; locked_d = locked; clamped_d = clamped;
    trial = sar; load = 1'b0;
    case (st)
      S_IDLE: begin                       // only after reset: wake for the full approximation
        st_d = S_SETTLE; cnt_d = L_WAKE; mode_d = M_FULL;
        trial = 9'h100; load = 1'b1;   // sar and tbit are 9'h100 from reset
      end
      S_SLEEP:  if (cnt_end) begin st_d = S_SETTLE; cnt_d = L_WAKE; end
      S_SETTLE: if (cnt_end) begin st_d = S_RST; cnt_d = L_RST; chop_d = 1'b0; end
      S_RST:    if (cnt_end) begin st_d = S_INT; cnt_d = L_HALF; end
      S_INT:    if (cnt_end) begin
                  if (!chop) begin chop_d = 1'b1; st_d = S_PARK; cnt_d = L_PARK; end
                  else st_d = S_STB;
                end
      // the replica settles after the swap while neither it nor Cs reaches the integrator
      S_PARK:   if (cnt_end) begin st_d = S_INT; cnt_d = L_HALF; end
      S_STB: begin
        chop_d = 1'b0;
        if (!dvinv) begin                  // end of pol 0: keep d0, integrate again with dv inverted
          d0_d = dec; pol_d = 1'b1; st_d = S_RST; cnt_d = L_RST;
        end else begin                     // end of pol 1: decide
          pol_d = 1'b0; clamped_d = push;
          if (mode == M_TRACK) begin
            if (valid & ~push) code_d = code + (too_high ? 9'h1FF : 9'h001);
            locked_d = ~push; st_d = S_SLEEP; cnt_d = sleep_l;
          end else begin
            trial = (valid & too_high) ? (sar & ~tbit) : sar;
            if (last_bit) begin             // last bit: locked unless clamped, sleep, track
              load = 1'b1; mode_d = M_TRACK;
              locked_d = ~push; st_d = S_SLEEP; cnt_d = sleep_l;
            end else begin                 // next bit
              trial = trial | (tbit >> 1);
              sar_d = trial; tbit_d = tbit >> 1; load = 1'b1;
              st_d = S_SETTLE; cnt_d = L_DAC;
            end
          end
        end
      end
      default: st_d = S_IDLE;
    endcase
    if (cal_go) begin                      // fine recalibration from tracking: last four bits again
      st_d = S_SETTLE; cnt_d = L_WAKE; mode_d = M_FINE; pol_d = 1'b0; chop_d = 1'b0; locked_d = 1'b0;
      trial = fine_0; sar_d = trial; tbit_d = 9'h008; load = 1'b1;
    end
    if (load) code_d = clamp(trial);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= S_IDLE; mode <= M_FULL; cnt <= '0; sar <= 9'h100; tbit <= 9'h100; code <= CODE_RST;
      dvinv <= 1'b0; d0 <= 1'b0; chop <= 1'b0; locked <= 1'b0; clamped <= 1'b0;
      rep_en <= 1'b0; rst_int <= 1'b0; park <= 1'b0; cal_q <= 1'b0; cal_qq <= 1'b0;
    end else begin
      st <= st_d; mode <= mode_d; cnt <= cnt_d; sar <= sar_d; tbit <= tbit_d; code <= code_d;
      dvinv <= pol_d; d0 <= d0_d; chop <= chop_d; locked <= locked_d; clamped <= clamped_d;
      rep_en  <= (st_d != S_IDLE) && (st_d != S_SLEEP);
      rst_int <= (st_d == S_RST) || (st_d == S_SETTLE);  // held while the cell settles: open, it rails
      park    <= (st_d == S_PARK);
      cal_q <= cal; cal_qq <= cal_q;
    end

  // clock gates: enables for the period that the next posedge starts, taken while clk is low
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      sc_en_n <= 1'b0; cmp_en_n <= 1'b0;
    end else begin
      sc_en_n  <= (st_d == S_SETTLE) || (st_d == S_RST) || (st_d == S_INT);
      cmp_en_n <= (st_d == S_STB);
    end

  assign sc_clk  = clk & sc_en_n;
  assign cmp_clk = clk & cmp_en_n;
endmodule
