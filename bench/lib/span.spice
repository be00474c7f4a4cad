* The Vtune span: vt = vdd - vtune, one range at every corner (design review R1).
* Chosen in the first issue (docs/notes/vt-span.md); the next issue locks it as corner parameters.
.param vt_lo = 0.04
.param vt_hi = 0.24
* the same values as vectors for the benches' .control sections
.csparam vt_lo = {vt_lo}
.csparam vt_hi = {vt_hi}
