thd_exp: biquad at 0.5 Vpp out, 1 kHz, tt vt 0.152 V: both paths in place (this wiring against thd_cm)
* Body and outputs: dev/biquad/thd_exp.spice (note model-thd-gap).
.param kc = 0
.param kh = 0
.include $ROOT/dev/biquad/thd_exp.spice
.end
