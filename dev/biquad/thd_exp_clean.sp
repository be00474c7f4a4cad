thd_exp_clean: biquad at 0.5 Vpp out, 1 kHz, tt vt 0.152 V: every OTA's inputs see only their net's differential voltage
* Body and outputs: dev/biquad/thd_exp.spice (note model-thd-gap).
.param kc = 1
.param kh = 0
.include $ROOT/dev/biquad/thd_exp.spice
.end
