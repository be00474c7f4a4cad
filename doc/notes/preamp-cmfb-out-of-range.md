# Preamp: output common mode collapsed to 0.2 V (CMFB out of range)

**Seen.** Early cut of the preamplifier, dev op bench at tt: output common mode 0.217 V against
vcm = 0.90 V (error -683 mV); the CMFB amplifier had all its current on the reference side and the
sinks had fallen into triode.

**Cause.** The CMFB controlled only a small share of the top current (0.5 uA of 2 uA a side at
first, then a fixed 1 uA plus a CMFB 1 uA with range 0 to 1 uA), while the balance it must close,
sink current minus half the tail, was off by more than that range: the 10 uA sinks were mirrored
from a W=2.5 device as one W=25 device, and the 16 uA tail from W=2 as W=32; narrow-width and
drain-voltage effects made the sinks 10.5 to 11.2 uA and the tail 15.3 uA over the early cuts. With the CMFB saturated, the
only equilibrium left was with the outputs low and the sinks starved.

**Fix.** Every mirror ratio is made of identical unit devices (`mult=N m=N`, or a second equal
series device), so ratios hold at every corner; and the CMFB's mirror covers the whole range of the
balance (fixed 1 uA plus CMFB 1 uA nominal, range 0 to 2 uA a side). Dev op bench after the fix:
output CM error -0.9 to -5.7 mV over the five corners (dev corner bench).
