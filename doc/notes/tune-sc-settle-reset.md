# tune_sc: an integrator left open while the cell settles spoils the next measurement

**Seen.** bench/tune_sc.sp at tt on the first cut of the cell, vt = 0.174 V, with rst_int low during the 8 settling periods as
tunectl drives it (S_SETTLE): the integrator railed (1.74 V differential), the virtual grounds drifted
up to 1 V apart, and after the 2 reset periods the first measurement read -154 mV at the strobe, the
wrong sign. The dvinv = 1 measurement that followed, from a quiet state, read correctly.

**Cause.** With no reset, the integrator integrates the whole error for as many periods as the settle
lasts and rails. The virtual grounds then lose their hold, the replica's outputs are dragged, and its
regulation loops take longer than 2 reset periods to recover.

**Fix in the bench.** The bench holds rst_int high while the cell settles. The controller should do the
same (rst_int high in S_SETTLE as well as S_RST). That is rtl/tunectl.sv, the lead's file, and is
reported with this note. A large error during the integration itself can still rail the integrator in
its 16 periods, so the dvinv = 1 measurement that follows may start disturbed at the first steps of the
successive approximation.
