# Start-up bench: one corner ran past its time limit

**Seen.** The whole run on a clean clone (make test): startup at ff_hot "had not finished after
15 minutes"; the other corners' transients took 1,100 to 12,000 time points for a 20 ms run, ff_hot's
first one 20,625. Run by hand outside signoff the same deck finished 20 ms in 1,199 points.

**Cause.** signoff runs ngspice with its own .spiceinit (ngbehavior=hsa among others). Under it the
uic transient from an all-zero state kept a tiny time step: 2 ms of it took over 5 minutes by hand
with that .spiceinit. Gear integration and a shunt conductance did not help (0.5 ms not done in
150 s each).

**Fix.** The start-up deck alone sets reltol=1e-3, abstol=1e-11, vntol=1e-5, chgtol=1e-15, itl4=50
(0.5 ms then took 18 s), far finer than what its check reads (25 mV, 5%), and runs 12 ms, past the
row's 10 ms. signoff sim at ff_hot then took 2 min 47 s for the three vt points, settled after 0.19,
0.05 and 0.04 ms. The bench also states `as_printed = ["settle_ms"]`: the figure is in ms, and
signoff took a value near 0.2 against a 10 ms limit for a missing prefix.
