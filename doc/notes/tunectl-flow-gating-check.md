# tunectl flow: the clock gates' enables are not timed

**Seen.** In the flow's timing sessions (flow/tunectl.py, `signoff sim signoff/cirtri.toml tunectl_flow
--corner tt`), OpenSTA creates no clock-gating check at the two AND gates that make sc_clk and cmp_clk,
and check_setup lists both as outputs with no output delay. A two-cell netlist in `sta` showed the same.

**Cause.** OpenSTA infers a gating check only where the gated clock reaches a register. Here sc_clk and
cmp_clk leave tunectl as ports (they clock tune_sc and tune_cmp, which are transistors outside the
netlist), so nothing downstream makes the check. An output delay on those ports was not timed either.
A set_data_check tried in its place took the wrong edges and was not kept.

**Status.** By design the enables come from negedge flops and have half a period (500 ns at 1 MHz) to
settle before the gates' active edge, against a setup slack of 298.5 ns on the timed paths at slow. The
check itself stays open in signoff/pending (tunectl_gating). Next step: a hand-written gating check (set_clock_gating_check
on the AND cells' pins by name after synthesis) or an ICG cell from sky130_fd_sc_hd in place of the AND.
