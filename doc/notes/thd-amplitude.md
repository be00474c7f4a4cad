# THD benches: the output amplitude was set from the small-signal gain

**Seen.** thd08 took its figure at out_vpp 0.858 against the 0.8 Vpp it names (design review V6), and
thd at 0.507 against 0.5 (thd and thd08 benches, tt, before the fix).

**Cause.** bench/lib/thd.spice set the input amplitude from the gain that .ac gives at 1 kHz, but the
channel's large-signal gain at 1 kHz is higher and rises with the amplitude (the body-driven OTAs' gm
moves with the bodies' swing). One correction in proportion is not enough: 0.858 became 0.786 Vpp
(thd08, tt), 1.8% low.

**Fix.** thd.spice searches the amplitude with short transients (1.2 ms, read over their last
millisecond; the amplitude settles within the first cycle: the first cycle read 0.85738 Vpp against
0.85786 for the second to the fifth, a dev run at tt), proportion at the first step and secant after
it, to 0.2% of opp, then runs its 5 ms transient at that amplitude, prints out_vpp, and prints an
ERROR line (which voids the run) when out_vpp lies more than 1% from opp. Result: out_vpp 0.79954,
thd_db -31.886 (thd08, tt: three search steps); out_vpp 0.49974, thd_db -46.315 (thd, tt: two search
steps). Cost: about 3.5 s more a run at 0.5 Vpp, 5.5 s at 0.8 Vpp (23 s at tt).
