* cosim_clamp.sp: tunectl in ngspice (d_cosim, Icarus) against a balance outside its clamps
* Method: the loop of cosim_loop.inc with its balance at code 450.3, above CODE_MAX: tunectl compiled
* with CODE_MIN = 40, CODE_MAX = 400 (iverilog -P), INTERVAL = 64; transient from rst_n through the successive
* approximation and two tracking measurements (800 us; rst_n at 2.3 us, .control repeats both). Prints
* the code and the flags when the SAR ends (rep_en falls), expected code 400 with clamped high and
* locked low, the same after tracking, the integrator at the strobes, the first park (width and delay
* from rst_n) and the CPU time.
* Run by dev/tunectl/run.sh cosim (compiles build/dev_tunectl/tunectl_cosim_clamp, runs ngspice -b there).

.param vdd=1.8 fclk=1e6 trst=2.3u
.param cs=1.777p cf=2p dv=20m vosr=5m vosc=0.2m
.param cbal=450.3 g0={cs*fclk*256/cbal}

.model tunectl d_cosim simulation="ivlng" sim_args=["tunectl_cosim_clamp"]
.include cosim_loop.inc

.control
set num_threads=1
save code locked clamped rep_en cmp_clk vo park
tran 20n 800u
* the end of the successive approximation: rep_en falls for the first time (the first sleep)
meas tran tsar when v(rep_en)=0.9 fall=1
let ts1 = tsar + 0.5u
meas tran code_sar find v(code) at=ts1
meas tran locked_sar find v(locked) at=ts1
meas tran clamped_sar find v(clamped) at=ts1
let tsar_us = (tsar - 2.3u)*1e6
echo "RESULT balance 450.3: code (clamped at CODE_MAX 400) $&code_sar at the end of the SAR, $&tsar_us us from rst_n; locked $&locked_sar clamped $&clamped_sar (V)"
* the integrator at the strobes (the comparator reads -v(vo)): first trial pol 0, last trial pol 0 and 1
meas tran vo_1 find v(vo) when v(cmp_clk)=0.9 rise=1
meas tran vo_17 find v(vo) when v(cmp_clk)=0.9 rise=17
meas tran vo_18 find v(vo) when v(cmp_clk)=0.9 rise=18
echo "RESULT v(vo) at strobes: first trial $&vo_1 V; last trial pol 0 $&vo_17 V, pol 1 $&vo_18 V"
meas tran code_mid find v(code) at=700u
meas tran code_end find v(code) at=799u
meas tran locked_end find v(locked) at=799u
meas tran clamped_end find v(clamped) at=799u
echo "RESULT tracking: code $&code_mid after the first measurement (700 us), $&code_end after the second (799 us): locked $&locked_end clamped $&clamped_end (V)"
* park (out_vec[17], gates the replica current): the first park's width and its delay from rst_n
meas tran tpk0 when v(park)=0.9 rise=1
meas tran tpk1 when v(park)=0.9 fall=1
let tpark_us = (tpk1 - tpk0)*1e6
let tpk0_us = (tpk0 - 2.3u)*1e6
echo "RESULT park: first park $&tpark_us us wide, rising $&tpk0_us us after rst_n"
rusage time
.endc
.end
