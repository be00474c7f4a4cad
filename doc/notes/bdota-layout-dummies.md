# bdota layout: dummies at vdd in a body well cost 2.2 dB of THD

**Seen.** The first extracted bdota in the channel (thd bench, tt, `signoff sim`): THD -43.8 dB
against -46.0 dB on the schematic, vsb_max_v 0.391 V against 0.387 V. In the extracted netlist the
dummy pfet at the left end of the common-centroid row (every terminal at vdd, body bn) carried
as = 47.1 um^2, ps = 350 um.

**Cause.** The dummies stood in the bn well with their source and drain at vdd. Magic's extraction
hands a node's diffusion area that no device claims to one device on that node, and it gave vdd's
to this dummy, whose body is bn: in simulation a 47 um^2 p+/n-well junction from vdd to bn,
forward-biased by Vsb (0.25 to 0.39 V), loading the level shifter that drives bn through the signal
swing. Physically too a dummy at vdd inside a body well is a forward-biased junction (two 0.58 um^2
regions), only smaller.

**Fix.** layout/bdota.py ties each dummy's gate, source and drain to the net of its own well (bn):
no bias across its junctions, and LVS still drops it as a shorted dummy. Same bench after the fix:
THD -46.2 dB, vsb_max_v 0.391 V (thd bench, tt, extracted bdota).
