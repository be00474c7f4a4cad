thd_exp_hold: biquad at 0.5 Vpp out, 1 kHz, tt vt 0.152 V: the triode gates held at their operating point (CM loops at DC only)
* Body and outputs: dev/biquad/thd_exp.spice (note model-thd-gap).
.param kc = 0
.param kh = 1
.include $ROOT/dev/biquad/thd_exp.spice
.end
