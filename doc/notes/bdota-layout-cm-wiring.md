# bdota layout: wiring on the CMFB chain cost the biquad's n1 CM loop 7 deg

**Seen.** With the channel simulating the extracted bdota, the n1 common-mode loop (pm_ota_cm, stab
bench limited to the n1 loop at vt_hi, tt, `signoff sim`) fell from 48.6 deg (extracted devices, no
wiring capacitance) to 41.8 deg (crossing 77 kHz), under the 45 deg row. Removing the wiring
capacitors touching one net group at a time gave n28 +3.9 deg (127 fF of wiring), cmo +1.6
(125 fF), outp/outn +1.7 (88 and 80 fF), vg +0.9 (40 fF), vgf +0.8 (148 fF), d1..d3 +0.6,
vb +0.6, bn/bp +0.4.

**Cause.** The CMFB chain was split between the lvt triode row at the top and the NMOS mirror rows
at the bottom, with the diode stacks in between: n28 ran from XM26 down the trunk field to XM28 and
XM30a-c, cmo from the mirrors back up to its diode stacks, each on met2 tracks the width of the
block to its met3 trunk. vg is the gate of three OTAs on the cmo node of one, so its wiring counts
three times.

**Fix.** layout/bdota.py stacks the chain in five rows right above the core: cmo diode stacks,
the sense mirror (XM28 among XM30a-c, XM34 at the end), the lvt triode row (sense devices
towards the trunk field), the reference mirror drawn as the sense one, then the level-shifter
pull-ups and the vgf stacks. The CM loop's nets (n28, n29, cmo, vgf, vb, vg), the bodies (bn, bp)
and the regulated drains (d1..d3) join their rows on local met3 risers among their own pins instead
of trunks in the far field; cmo and vg are labelled on theirs. The mirrors' channels are at 1 um
pitch with vss between the gate track and the drain track (n28 to cmo was 4 fF, Miller-multiplied),
vg's track in the core channel has an empty track either side, long gates are contacted on a poly
neck near the end facing their net's other pins, and XM5/XM6 end their row beside the output
trunks. Sizes unchanged.

**Run.** `signoff extract signoff/bdota.toml bdota`, wiring summed per net: n28 27.1 fF, n29 25.8,
cmo 36.0, vgf 49.3, vg 18.0, outp 31.5, outn 30.3 (wiring 2012 fF in all, from 2278). The same
n1-loop bench: pm_ota_cm 47.1 deg (crossing 78 kHz). `signoff run signoff/bdota.toml`: PASS,
bdota.area_um2 = 26585 (from 24416), gm 2.31 uS at ss_hot to 2.94 uS at ff_cold, F3 caught by lvs.
