# tune_cmp: the auto mode's clocked comparator, how it works and what it does at each corner

**Function.** cir/tune_cmp.spice, `tune_cmp inp inn clk out vdd vss`. At each rising edge of clk it
decides sign(v(inp) - v(inn)) and holds out (0 or vdd, high when inp > inn) until the next rising edge.
inp and inn are the tuning integrator's outputs, near the channel's vcm less about 0.15 V: 0.45 V at
ss_cold, 0.55 ss_hot, 0.75 tt, 0.97 ff_cold, 1.07 V ff_hot. (The cell's old header gave 0.5 to 1.3 V.)

**Circuit (29 MOS).**
- clk enters through an inverter pair of its own (minimum first stage, 2x second), so the latch sees
  real edges at the corner's supply; cki high = evaluate.
- StrongARM latch. While cki is low, four pfets precharge op, on, xp and xn to vdd, so nothing of the
  last decision is left, and the tail is off. When cki rises, the tail (W = 2) pulls the pair's source
  near vss; the lvt NMOS pair (W/L = 8/1, 8 um^2 a side, sized for an offset sigma of a few mV; no mismatch run yet) discharges xp
  and xn, and the cross-coupled pair (nfets W = 1, pfets W = 2) regenerates op/on to the rails. lvt so
  that it still decides at 0.45 V of input CM at ss_cold, in weak inversion there, and up to vdd.
- Skewed inverters from op and on (strong nfet W = 1, weak pfet W/L = 0.42/1): op and on both dip
  before the latch regenerates and the loser returns to vdd; the low threshold passes only the
  winner's fall to 0.
- SR latch of two NORs: sp high (op low, inp > inn) sets q; both low, during the precharge, hold.
  out is an inverter from qb, so out = q and the pin's load stays off the latch.
- No static current in either phase: precharged, the tail is off; decided, each side sits at a rail.
  Only leakage remains.
- Offset: the pair's mismatch plus the latch's divided by the pair's gain; the loop removes it with a
  second measurement with dv inverted. Kickback: the pair's Cgd from xp and xn, mostly common mode.
- Junctions on every MOS by the kit's rule for nf = 1; 10 fF wire load on each of its 13 internal nets.

**Figures** (bench/tune_cmp.sp, `signoff sim dev/tune_dac/tune_dac.toml tune_cmp --corner C`, schematic;
ladder 0.05 to 20 mV of each sign, each after 100 mV of the other sign; inputs through 10 kOhm with 1 pF):

| corner | input CM (V) | wrong of 16 | smallest \|d\| right (mV) | largest delay (ns) | static, clk low / high (nA) | average at 1 MHz (uA) | largest kickback (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.75 | 0 | 0.05 | 3.74 | 5.8 / 1.8 | 0.271 | 5.1 |
| ss_hot | 0.55 | 0 | 0.05 | 11.7 | 7.0 / 2.0 | 0.227 | 5.1 |
| ss_cold | 0.45 | 0 | 0.05 | 108 | 5.3 / 1.1 | 0.203 | 1.9 |
| ff_cold | 0.97 | 0 | 0.05 | 2.16 | 7.0 / 5.6 | 0.331 | 4.2 |
| ff_hot | 1.07 | 0 | 0.05 | 2.20 | 91 / 159 | 0.475 | 4.2 |

0.05 mV is the ladder's lowest rung. With no mismatch in these runs it shows that kickback and the
previous decision leave no memory, not what the comparator resolves on silicon (offset and noise are
not in them). The delay grows as |d| falls: at ss_cold 36 ns at 100 mV, 80 ns at 20 mV and 108 ns at
0.05 mV, because the pair works in weak inversion at 0.45 V and discharges xp and xn slowly. That is
about a fifth of the 500 ns clk-high phase. Leakage at ff_hot (159 nA, 0.31 uW at 1.98 V, clk high) is
the largest static figure. Simulating the latch needs a time step of 50 ps or less
(tune-cmp-time-step).
