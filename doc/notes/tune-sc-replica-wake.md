# tune_sc: the design bench measured a replica that had not woken

**Seen.** The first sc bench (dev/tune_sc/sc.sp, tt) woke the replica 0.5 us into the run and integrated
after 12 periods. It printed 0.514 V at the strobe at vt = 0.165 V, but in phase 1, when only the
replica feeds the integrator, the output did not move (0.2 mV against about 60 mV expected). A wake
transient of the rig (dev/tune_sc/dbg.sp, rst_int high, tt, vt = 0.165 V) showed why: when the footers
close, the floating vss pulls the regulation amplifiers' outputs and vbn down through their capacitors.
vbn took about 8 us to recover, the outputs then slewed for about 20 us more, and d1 reached vtune about
35 us after rep_en rose. Until then vg sat near 1.52 V, the triode pairs were off and the replica's
outputs floated, so the virtual grounds' CM rang between 0.27 and 1.6 V after every reset release.

**Cause.** The replica's wake from its NMOS footers (architecture, W5) is slow. The bench waited too few
periods.

**Fix.** bench/tune_sc.sp starts its integration runs from an awake operating point (.ic holds the
one-shot's ramps and latch cleared), and checks the wake itself in a separate run from the asleep
operating point. The wake time is the top's concern: tunectl's T_WAKE of 32 periods is only just enough
at 1 MHz. It is reported to the lead with this note.
