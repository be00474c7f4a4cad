# Autotune: the cutoff locked 12% high

The first locks of the autotune bench at tt (1 MHz, bench timing NH = 4) ended far above the 10 kHz
setting, whose vt at tt is about 0.152 V (code 345):

| attempt | change | code | fc | error |
|---|---|---|---|---|
| 1 | first lock with the comparator at the run's own steps | 420 | 11.28 kHz | +12.8% |
| 2 | the comparator's decisions at 0.1 ns steps (note tune-cmp-time-step) | 418 | 11.25 kHz | +12.5% |
| 3 | park at the chop swap; rst_int held through every wake and DAC settle | 372 | 10.47 kHz | +4.7% |

Each is `signoff sim signoff/cirtri.toml autotune --corner tt` on the tree of its commit or the one
before.

Cause: the integrator's output within one integration showed it. The replica's output current needs
about 0.2 us to turn round after the chop swaps its inputs and outputs together, and the integrator
counted the lost charge (about 50 mV, 0.43 of a period's replica charge) on the replica's side only,
since Cs moves its charge in packets that the swap does not touch. With 8 periods an integration the
loop made gm about 5% too large to make up for it. In attempt 1 the comparator also decided one
strobe wrongly (a time-step effect), so the approximation skipped codes.

Fix: tunectl parks the loop for one period at the swap (park high, sc_clk held low), and tune_sc then
opens the replica's output chopper and shorts the replica's outputs, so its transient reaches neither
side. rst_int is also held through the wake and the DAC settle (an open integrator rails there and
drags the replica's outputs; note tune-sc-settle-reset).

Left: about 4.7% at tt. The integrator amplifier's finite gm leaves its inputs about 2I/gm apart, and Cs
takes that as part of dv (note tune-sc-vg-gm-error, about 2.7%), and the mean dv that the replica sees
differs from Cs's charge per period by about 1% in the lock run (dv_err_pct).
