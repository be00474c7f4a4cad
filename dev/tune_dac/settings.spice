* The channel's settings that the DAC's range and step are judged against, per corner: vt of the
* 10 kHz and 5 kHz settings (V) and the cutoff's slope there (% of fc per mV of vt), from the fc5k
* bench (dev/tune_dac/tune_dac.toml, extracted bdota, one run at each corner).
.csparam vt10_tt = 0.15206
.csparam vt5_tt = 0.071494
.csparam s10_tt = 0.57498
.csparam s5_tt = 1.3237
.csparam vt10_ss_hot = 0.20196
.csparam vt5_ss_hot = 0.093662
.csparam s10_ss_hot = 0.41606
.csparam s5_ss_hot = 1.004
.csparam vt10_ss_cold = 0.16407
.csparam vt5_ss_cold = 0.076377
.csparam s10_ss_cold = 0.51589
.csparam s5_ss_cold = 1.2334
.csparam vt10_ff_cold = 0.11788
.csparam vt5_ff_cold = 0.056065
.csparam s10_ff_cold = 0.76459
.csparam s5_ff_cold = 1.698
.csparam vt10_ff_hot = 0.14532
.csparam vt5_ff_hot = 0.068857
.csparam s10_ff_hot = 0.6124
.csparam s5_ff_hot = 1.3824
