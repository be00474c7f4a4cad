# Model bench: the OTA's two-port taken at 10 kHz left the model's fc low at vt_lo (finding)

**Seen.** First model bench runs with the OTA's two-port (gm, go, pin and transfer capacitances)
measured at 10 kHz at every vt point: fc_err_pct 0.909 (tt), 1.305 (ss_hot), 0.844 (ss_cold),
0.702 (ff_cold), each the error at vt_lo, where the model's fc was 0.7 to 1.3% under the channel's;
at vt10 and vt_hi the errors stayed under 0.23% (`signoff sim signoff/cirtri.toml model`, one corner
at a time, scratch copies of the configuration).

**Cause.** At vt_lo the channel's fc is 2.2 to 3.6 kHz, and the OTA's y21 and y22 move between there
and 10 kHz: at tt, vt_lo, gm 0.5053 uS at 1 kHz, 0.5050 at 2.87 kHz and 0.5020 at 10 kHz; go 2.57,
2.63 and 3.35 nS (bdota deck of the model bench, tt, two-port tables bd_yin_1 and bd_yout_1).

**Fix.** bench/model/bdota.sp writes the two-port from 200 Hz to 100 kHz, and the bench takes it at
the model's own fc at each vt: from 10 kHz, the equations' fc with the two-port there, repeated until
it settles. The frequency comes from the blocks and the model's equations, never from the channel.
Then fc_err_pct 0.146 (tt), 0.054 (ss_hot), 0.053 (ss_cold), 0.256 (ff_cold), 0.217 (ff_hot) (same
bench, each corner).

**Also found while building it.** The two-port's imaginary y21, a transfer capacitance of -0.56 pF at
vt10, tt (the OTA's phase lag), moves the model's fc by 2.75% at vt10 (fc_equations of
bench/model/extract.py on tests/cases/model/params_tt.txt, with and without it), more than go
(0.90%) or the pin capacitances (0.56%): the model keeps the whole two-port, not gm alone.
