# The Vtune span: vt = vdd - vtune from 0.04 to 0.24 V

Chosen in the first issue and since locked by the lead as the corner parameters vt_lo and vt_hi of
every corner (Cirtri architecture, Levels; design review R1 and R6). signoff defines them in every run;
bench/lib/span.spice only copies them into vectors for the benches' .control sections.

**Why vt, not vtune.** The triode pairs' sources sit at vdd and the regulation amplifiers hold their
drains at vtune, so gm = beta K Vsd follows vt = vdd - vtune whatever the supply. One range of vt
serves every corner; an absolute vtune span would top out near 5.5 kHz at the slow corners and fail
to reach 5 kHz at the fast ones (R1).

**Why these ends.** The bdota's gm, its outputs held at vcm (dev/bdota gm bench, each corner):
0.441 (ss_hot) to 0.578 uS (ff_cold) at vt = 0.04 V, and 2.33 (ss_hot) to 2.99 uS (ff_cold) at
0.24 V, against 0.79 uS needed for 5 kHz at the fast corners and 1.985 uS for 10 kHz at the slow
corners with the MIM corner included: at least 17% of margin at either end. In the channel (gain
bench, whole signoff run), 10 kHz sits at vt = 0.117 (ff_cold), 0.145 (ff_hot), 0.151 (tt),
0.162 (ss_cold) and 0.201 V (ss_hot). The tune bench of the same run reads 2.20 to 11.59 kHz at ss_hot
and 3.63 to 18.64 kHz at ff_cold over the span, with every output common mode within 5 mV of vcm.

**What limits it.** Lower than 0.04 V the regulation amplifiers hold a Vsd of a few tens of mV and
the triode pair's gm/Id favours noise poorly; higher than 0.24 V costs supply current (the triode and
feed-forward branches rise with vt: 58.2 uA at vt_lo, 81.4 uA at vt_hi, tt, dev/channel current
bench) and margin in the n1 common-mode loop, whose gain rises with vt (note biquad-n1-cm-margin).
