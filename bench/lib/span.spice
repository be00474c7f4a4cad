* The Vtune span: vt = vdd - vtune, one range at every corner (design review R1). vt_lo and vt_hi are
* the locked corner parameters (signoff/cirtri.limits.toml); signoff defines them as .params in every
* run. This file only copies them into vectors for the benches' .control sections.
.csparam vt_lo = {vt_lo}
.csparam vt_hi = {vt_hi}
