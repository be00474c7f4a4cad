autotune lock: tunectl in d_cosim locks the loop from rst_n

.include $ROOT/cir/cirtri_auto.spice
Vdd vdd 0 {vdd}
Iref vdd iref 1u

* bias block and loop; the filter's four sinks return to vdd
xbias iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd 0 bias
Vpre vdd ib_pre 0
Vf1 vdd ib_f1 0
Vf2 vdd ib_f2 0
Vf3 vdd ib_f3 0
Vf4 vdd ib_f4 0
xtl iref vcm vtr sc_clk chop dvinv rep_en rst_int park cmp_clk b0 b1 b2 b3 b4 b5 b6 b7 b8 dec vdd 0 tune_loop

* the four filter OTAs' vtune inputs and the vtr route
Cvt vtr vdd {@CVT@}

* clk_ref and rst_n into the logic through an adc_bridge (kit notes)
* One threshold, no unknown band: Icarus counts 0 -> x and x -> 1 as two posedges.
Vclk clk 0 pulse(0 {vdd} {0.5*@TCLK@} 2n 2n {0.5*@TCLK@ - 2n} {@TCLK@})
Vrst rstn 0 pwl(0 0 @TRST@ 0 {@TRST@ + 2n} {vdd})
Vcal cal 0 0
.model abr adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
aadc [clk rstn cal dec] [d_clk d_rstn d_cal d_dec] abr
.model ctl d_cosim simulation="ivlng" sim_args=["tunectl.vvp"]
actl [d_clk d_rstn d_cal d_dec] [d_park d_sc d_chop d_inv d_ren d_rst d_cmp d_lock d_clamp d_c8 d_c7 d_c6 d_c5 d_c4
+ d_c3 d_c2 d_c1 d_c0] ctl
.model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=5e-16 t_rise=2n t_fall=2n)
adac [d_park d_sc d_chop d_inv d_ren d_rst d_cmp d_lock d_clamp d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [park sc_clk chop dvinv rep_en rst_int cmp_clk locked clamped b8 b7 b6 b5 b4 b3 b2 b1 b0] dbr
* fine time steps over each decision of the comparator (autotune.py)
Vstb stb 0 pwl(0 0
+ @STROBES@)
Rstb stb 0 1meg
Rlock locked 0 1meg
Rclamp clamped 0 1meg

.control
set num_threads=1
* keep ngspice's default truncation tolerance: the logic meets the circuit only through bridges
set xtrtol=7
set wr_singlescale
set wr_vecnames
save @SAVE@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata auto_wave.txt @SAVE@
echo "autotune lock: transient done"
.endc
.end
