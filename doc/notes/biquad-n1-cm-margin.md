# Biquad: the n1 common-mode loop had 34 deg of phase margin

**Seen.** The whole signoff run of signoff/cirtri.toml on the first cut of every block: pm_ota_cm
33.7 deg (ff_cold) to 35.4 deg (ss_hot), all at vt_hi; 43.0 deg at the 10 kHz setting at tt. The
out loop (OTA 4's own CMFB) had 81 to 88 deg; the n1 loop crossed unity at 49 to 81 kHz.

**Cause.** On n1 one CMFB (OTA 2's) drives the triode gates of OTAs 1, 2 and 3 (the review case that
forbids three CMFBs on one node). That loop therefore has three OTAs' transconductance into n1's 20 pF
and three OTAs' gates on the cmo diode node. By hand estimate the diode's gm (a weak W=0.42 L=24
stack) against about 1.5 pF of gates put that node's pole near 160 kHz, which is not far enough above
the crossing. The gain rises with vt, so the margin is least at vt_hi.

**Fix.** In cir/bdota.spice the sense current reaches cmo through three units of M30 into three
parallel diode stacks, and the vgf replica chain (M31, M33) is made the same, so that vg still tracks
vgf. The diode's Vsg and the CMFB's DC gain are those of one unit; the cmo pole sits three times
higher. Stab bench after the fix (signoff sim, per corner, worst over vt_lo, the 10 kHz setting and
vt_hi): pm_ota_cm 47.4 tt, 48.3 ss_hot, 46.6 ss_cold, 45.9 ff_cold, 47.8 ff_hot deg. Met, with
little margin: the crossing rose from 49 to 59 kHz at the 10 kHz setting, and the next pole (the
sense diode n28 now drives three units, a hand reading) is near. A CMFB with a gain stage ahead of
cmo, which the CM accuracy under mismatch also asks for (bdota-cm-mismatch), is the next step.

**Later.** With junctions and wire loads the margin read 45.6 deg at ff_cold. The cmo pole was moved
up by a smaller gate drive of the triode pair (shorter diode stacks, note bdota-triode-overdrive):
pm_ota_cm 54.0 to 55.7 deg at the five corners (stab bench). The gain stage ahead of cmo was tried
and not kept: at k = 2 it left 22.3 deg (note bdota-cm-mismatch, attempt 3).
