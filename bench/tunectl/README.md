# bench/tunectl: the logic bench of the auto-mode controller (rtl/tunectl.sv)

`python3 bench/tunectl/run.py [model|reset]` (both without an argument; from the root, or with ROOT set) compiles and runs the two benches
below with Icarus (`iverilog -g2012`, `vvp -n`) into $SIGNOFF_DIR, else build/tunectl_bench/. Progress
goes to stderr, the benches' `name = value` lines to stdout; it exits 1 when a compilation or a
simulation fails (the reset test's `$fatal` included) or a figure is missing. It is a command bench
with no_corners; both benches take under a second of vvp.

| file | what it is |
|---|---|
| tb_tunectl_model.sv | tunectl, unchanged, in ten loops run from one 1 MHz clock, each around a behavioural model of the loop (below); eleven cases; prints `tunectl_cases`, `tunectl_failures` and one `tunectl_fail_<check> = 1` a failed check |
| tb_tunectl_reset.sv | X on every input (clk toggling) before rst_n, then reset; every output bit sampled three times a period from rst_n falling to 1500 periods after it rises; prints `tunectl_unknown_outputs` and ends in `$fatal` when it is not 0 |
| run.py | the runner above (python3, standard library) |
| ../../tests/cases/tunectl/params_<corner>.txt | the model bench's parameter files at ss_hot, ss_cold, ff_cold and ff_hot, copied whole (header included) from build/signoff/cirtri.sim.model/spec/model/<corner>/cirtri_params.txt after `signoff sim signoff/cirtri.toml model --corner <corner>`; tt is tests/cases/model/params_tt.txt |
| ../../tests/faults/F4_too_high_from_d1.patch | fault F4: too_high taken from dec (d1) instead of d0 |

## The loop model (tcm_loop in tb_tunectl_model.sv)

- DAC: vt(code) of tune_dac at tt, linear through 0.0478 V (0), 0.1251 V (256), 0.2021 V (511), used
  at every corner (the DAC's own corner spread is not modelled).
- Replica: gm(vt) on the quadratic through the file's (vt_k, gm_k), as model/cirtri.sv takes it, times
  a scale the case sets. Balance: gm(vt(code)) = Cs fclk, Cs = 1.777 pF, fclk = 1 MHz.
- Integrator (ideal, as dev/tunectl/cosim_loop.inc): each period cleared while rst_int is high, else
  T gm (s dv + c vosr) while rep_en is high and park low, less Cs s dv for each sc_clk pulse; s = -1
  while dvinv is high, c = -1 while chop is high; Ci = 0.985 pF, dv = 75 mV (tune_sc).
- Offsets, fixed: replica 5 mV (chopped away), comparator 0.5 mV; comparator noise 0.2 mV rms from
  $dist_normal with a fixed seed per loop. At the balance a step gives 3.2 (ss_hot) to 4.2 mV (ff_cold)
  at the comparator, so the comparator's offset leaves a dead band of about +-0.12 to +-0.16 step.

## Cases

| case | checks | loop |
|---|---|---|
| sar_<corner> (five) | code within one step of the balance after the successive approximation, locked, not clamped | default parameters, each corner's file |
| reset | reset_first: code 256 (400 in the loop with CODE_RST 400), rep_en, locked, clamped, sc_clk, cmp_clk low at 40 clk edges of reset; reset_again: the same at 20 edges of a reset asserted after a lock | all loops; a tt loop |
| clamp_high | CODE_MAX 300 under the tt balance: code 300, clamped high, locked low after the approximation and after a tracking measurement | tt |
| clamp_low | CODE_MIN 400 (and CODE_RST 400, as the RTL requires CODE_MIN <= CODE_RST) over it: code 400, the same flags | tt |
| default_interval | interval 0: rep_en low for 4096 periods after the lock | tt |
| drift | gm x (1 - 0.0005) after each of 40 tracking measurements, then x (1 + 0.0005) for 40 (interval 8): after every decision the code within one step of the balance that measurement saw, locked; the code moves with the balance | tt |
| cal | balance moved inside the code's 16-code block (to x.4, 4.4 codes or more away), cal while asleep: locked falls, the fine approximation ends within one step of it, code[8:4] kept, in at most 1 + T_WAKE + 4 x 40 + 3 T_DAC + 3 periods from cal | tt, interval 3000 |

## Run (rtl/tunectl.sv of commit 9a8753a; `python3 bench/tunectl/run.py`)

| figure | value |
|---|---|
| tunectl_cases, tunectl_failures | 11, 0 |
| SAR code against the balance: tt, ss_hot, ss_cold, ff_cold, ff_hot | 351 (351.55), 436 (435.88), 322 (322.30), 294 (294.12), 401 (401.09) |
| drift: balance moved, worst distance of the code | 11.88 codes up and back, 0.866 step |
| cal: new code (balance), periods from cal | 339 (339.40, from 351), 241 |
| default sleep | 4096 periods |
| reset test: unknown output bits, samples | 0, 4562 |

At ss_hot the trial 436 lies 0.12 step above the balance, inside the dead band, so the bit is kept.

With F4 applied to a copy (`patch -p1 < tests/faults/F4_too_high_from_d1.patch`, then run.py there):
tunectl_failures = 12 (every sar_, both clamps twice, cal_fine, drift_follow, drift_moved; every
approximation ends at 0, or at 511 in the CODE_MIN 400 loop); reset, default_interval and the reset
test still pass. Four hand-made mutations of the RTL, compiled with this bench by hand, each fail it:
reset code 0 (reset_first, reset_again), default sleep 2048 (default_interval), cal never acting
(cal_fine), push held 0 (both clamp cases, two checks each). The reset test with clamped left out of
the reset prints tunectl_unknown_outputs = 1 and exits 1.
