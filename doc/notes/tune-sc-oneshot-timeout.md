# tune_sc: the clock-loss one-shot fired after 3.8 us (fixed)

**Seen.** bench/tune_sc.sp at tt (stopped clock, rep_en high): rep_on fell 3.77 us after the last
sc_clk edge, against the intended 10 us.

**Cause.** The slow-input inverter that reads each ramp switches well below vdd/2, near 0.4 V, so 0.1 uA
into 0.985 pF reached it in under 4 us. A strobe period at 0.5 MHz keeps sc_clk low for 3 us, so the
one-shot would have dropped the replica in every measurement at the 5 kHz setting.

**Fix.** Each ramp is now charged at 0.05 uA (W = 2, L = 8 from the 1 uA diode) into 1.37 pF (26 x
26 um). The same bench reads 11.2 us at tt and 10.1 (ff_cold) to 12.5 us (ss_hot) at the other corners.
