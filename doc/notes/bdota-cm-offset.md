# bdota: systematic output common-mode offset (fixed)

**Seen.** Dev op bench (bdota alone, inputs at vcm, outputs free, vt = 0.148 V). First cut: output CM
off vcm by +3.7 mV (tt), +8.8 (ss_hot), -16.4 (ss_cold), +6.5 (ff_cold), +20.9 mV (ff_hot), with
vg 14 to 24 mV below vgf although M1 and the CMFF pair carried the same current. After the fix of the
first cause alone, the offset grew to +35 to +73 mV at the five corners, with vg = vgf within 0.6 mV.

**Cause 1.** M13/M14 (W=2) were half the width of M1/M2 drawn as one W=4 device: narrow-width
effects make two W=2 devices carry a different current than one W=4 at the same gate voltage, so the
CMFB had to hold vg away from vgf to balance the branches.

**Cause 2.** The CMFB compared the sense current with a reference taken from a different structure:
the reference common-gate device was diode-connected (drain at vb, about 1.28 V) while the sense one
drained into an NMOS diode (about 0.5 V), and vgf's diode was fed from the vbn mirror while cmo's was
fed through the sense chain's NMOS mirror. The current mismatch of a few percent, divided by the
sense sensitivity (a few percent per 10 mV of output CM), is tens of mV of output CM.

**Fix.** M1 and M2 are each two unit halves of W=2 L=8 and M13, M14 are one unit each. vgf's diode is
fed through a chain identical to the sense chain (triode pair at vcm, common gate at vb, NMOS diode,
mirror), and a third replica only sets vb. Dev op bench, same point: output CM within 1.4 mV of vcm at
all five corners, and within 2.1 mV over vt = 0.04 to 0.24 V at all five corners (final netlist).
