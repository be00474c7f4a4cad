# dev/tunectl: design benches of the auto-mode controller (rtl/tunectl.sv)

Run from anywhere: `dev/tunectl/run.sh [tb|cosim|synth]` (all three without an argument). Output goes
to build/dev_tunectl/ (the compiled .vvp files, the ngspice logs, synth.log). The decks are
behavioural (no PDK), so they run with `ngspice -b` rather than through signoff.

Runs named below: run 3 and run 5 are `run.sh` (all three), run 4 is `run.sh cosim`, all on rtl/tunectl.sv as of
2026-12-24 17:34 UTC (the park state, rst_int held through every wake and DAC settle).

| file | what it is | what it showed (run) |
|---|---|---|
| run.sh | compiles and runs the three benches below | |
| tb_tunectl.sv | self-checking Icarus bench: three loops (A defaults; B CODE_MIN 40, CODE_MAX 400; C NH 3, T_WAKE 5, T_DAC 4, T_RST 1, T_PARK 3), ideal comparators with an offset, a per-period checker of every integration (T_RST of rst_int, NH with chop 0, T_PARK parked: park high, no sc_clk, no rst_int, chop 1, rep_en high; NH with chop 1, the strobe; park low everywhere else), wait (rst_int high through it), sleep and decision against its own model | all 22 checks and the final PASS line, 7291 periods, 0.8 s for vvp (run 5: run.sh, all three): SAR gives floor(balance) (300 for 300.4; C 123 for 123.7), lock 521 periods after rst_n (1 + T_WAKE + 9 x 40 + 8 T_DAC; C 236), clamps at 400 and 40 with clamped high and locked low, first in-span decision clears clamped and sets locked, tracking one step a measurement, dead band holds, cal from sleep (297 for 297.6, 241 periods: 1 + T_WAKE + 4 x 40 + 3 T_DAC), from a measurement and from a park (C: the park cut to 2 periods, fine SAR 120 for 120.2), cal during the SAR ignored, interval 0 sleeps 4096 periods, parks checked A 64, B 127, C 349, no X output (park included) with X on every input before rst_n. Seventeen hand-made mutations of the RTL as of run 5, compiled with this bench outside run.sh (park: one period long, T_PARK taken as 1, sc_clk, rst_int or rep_en in the park, park one period late, no park, chop swapped after the park; rst_int not held through the settle; NH off by one, 4096 default, cal during SAR, clamp sides, cmp_clk late, chop in the strobe, reset code, T_DAC) each fail it |
| cosim_loop.inc | the deck's common part: clock and rst_n from analog sources through an adc_bridge, tunectl_cosim in d_cosim (ivlng) with its 18 outputs (park the MSB), dac_bridges, and an ideal stand-in of the loop (replica current gm(code) = g0 code/256 with a chopped 5 mV offset, none while park is high, Cs = 1.777 pF charged in phase 1 and emptied in phase 2, integrator Cf = 2 pF on a gain of 1e5 reset by rst_int, comparator as a B-source sign with 0.2 mV offset latched by a d_dff on cmp_clk) || with the replica current left on through the park (run 3: run.sh, all three) the SAR ends at 286 for a balance of 300.4: 17 periods of replica against 16 of Cs move the balance to 300.4 x 16/17 = 282.7, and the chopped offset no longer cancels; gated by park (runs 4 and 5) it ends at 300 |
| cosim.sp | balance at code 300.4, default parameters, INTERVAL 64, 800 us | (run 5) code 300 at the end of the SAR, locked high, 520.2 us from rst_n (rst_n at 2.3 us, lock at the 521st posedge); integrator at the strobe +42 mV for the first trial (256), -0.59 / +0.60 mV at pol 0 / 1 for the last trial (301); tracking 300 -> 301 -> 300 (no dead band at 0.4 step from the balance); first park 1.0 us wide, rising 42.2 us after rst_n (T_WAKE + T_RST + NH periods after the first posedge); ngspice 2.5 s user + 1.7 s system CPU; no error, no "time reversal" |
| cosim_clamp.sp | balance at code 450.3 with tunectl compiled with -P CODE_MIN=40, CODE_MAX=400 | (run 5) code 400, clamped high, locked low at the end of the SAR (520.2 us from rst_n) and after two tracking measurements; first park 1.0 us wide at 42.2 us; 2.8 s user + 1.6 s system CPU; no error |
| (run.sh synth) | Yosys `read_slang; synth -top tunectl; stat` | (run 5) 454 generic cells (63 flops: 61 posedge with async reset, 2 negedge for the clock gates), no latch; 485 with `read_slang -G CODE_MIN=40 -G CODE_MAX=400`; mapped onto sky130_fd_sc_hd (tt liberty, dfflibmap + abc, run by hand on the RTL of run 5) 357 and 367 cells, 3294 and 3324 um2 |

d_cosim pitfalls met: `.param` values are not seen inside `.control` (the decks write 800u and 2.3u
there); Icarus 13 returns 1 from `$isunknown` on a concatenation of known bits (the benches test
`^{...} === 1'bx` instead). The clock into d_cosim comes from a pulse source through an adc_bridge as
kit-notes asks; the comparator latch is an XSPICE d_dff clocked by cmp_clk's digital node.
