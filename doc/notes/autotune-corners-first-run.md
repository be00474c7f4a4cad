# Auto mode at the four other corners: first run

**Run.** `signoff sim signoff/cirtri.toml autotune tune_sc tune_cmp --corner ss_hot,ss_cold,ff_cold,ff_hot -j 7
--out build/corners_auto` at commit d2f7861 (rows as committed, their corners overridden; 11 min wall,
29 CPU-minutes, four autotune runs sharing the cores with each other).

**The cells hold.** tune_cmp decides 0.05 mV right in both polarities at every corner (delay 2.2 ns at
ff, 11.7 ns at ss_hot, 108 ns at ss_cold, against half a period of 500 ns). tune_sc: the integrator's signs
are right at every corner (sc_sign), sc_dv 0.010 to 0.181% (ss_hot thinnest against 0.2%), the
virtual grounds' gap 2.44 to 2.79% of dv (note tune-sc-vg-gm-error), the replica's Vsb while waking
0.666 to 0.876 V (ff_cold worst; design review W5, pending auto_vsb).

**The loop at ff locks within the row.** ff_cold: code 323, fc 10.36 kHz, 3.60% high, a step 0.187%.
ff_hot: code 422, fc 10.48 kHz, 4.80% high (0.2% of margin), a step 0.155%.

**At ss the bench did not finish.** Both ss runs locked (ss_hot at code 454 to 455, vt 0.216 V, near the
top of the DAC's span; ss_cold at 350 to 351), and then signoff's 10-minute limit stopped them in the
channel's .ac: at ss_hot the operating point of the second code fell into dynamic gmin stepping after
`alterparam` and `reset`, which did not end.

**CPU.** Each ff run took 321 to 331 CPU-s (285 to 288 CPU-s up to the end of the lock transient, the vtune-load deck and the Icarus runs included; 135 at tt alone),
over the 240 CPU-s of the budget (design review W4); the ss runs' lock transients took longer still.

**Next.** The .ac's operating point at ss: start each code from the previous code's operating point
(no `reset`, or a .nodeset from it) and time it. The lock transient at the corners: find where the
steps go (the comparator's strobe windows, the replica's wake) before adding corners to CI; the
systematic +3.6 to +4.8% is mostly the integrator's virtual-ground gap (2.4 to 2.8%), which a second
gain stage would remove.
