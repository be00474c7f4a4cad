* cosim_loop.inc: tunectl in d_cosim (Icarus) around a behavioural stand-in of the auto-mode loop.
* Included by cosim.sp and cosim_clamp.sp, which set the parameters below and the d_cosim model
* "tunectl" (its sim_args name the compiled tunectl_cosim). Ideal elements only: a stand-in for
* tune_sc, the replica and tune_cmp while they are designed, not a model of them.
*   replica: current gm(code) (sgn dv + chs vosr) into the virtual ground while rep_en is high and
*            park is low, gm(code) = g0 code/256 (chopped: the offset vosr changes sign at the half);
*            parked (park high, sc_clk low) neither it nor Cs reaches the integrator;
*   Cs: charged to -sgn dv in phase 1 (sc_clk high), emptied into the virtual ground in phase 2;
*   integrator: Cf across an inverting amplifier of gain 1e5, shorted by rst_int;
*   comparator: the sign of (intp - intn) + vosc = -v(vo) + vosc, latched at the rising edge of cmp_clk.
* Balance: g0 cbal/256 = cs fclk, so the loop locks at the code cbal (g0 is set from cbal).

vdd vdd 0 {vdd}

* clock from an analog pulse source through an adc_bridge (kit-notes: never from d_osc)
vclk clka 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
vrst rsta 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
vcal cala 0 0
aadc [clka rsta cala] [clk_d rst_d cal_d] adcb
.model adcb adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n

* the logic: in {clk, rst_n, cal, dec}, out {park, sc_clk, chop, dvinv, rep_en, rst_int, cmp_clk,
* locked, clamped, code[8:0]}, MSB first
adut [clk_d rst_d cal_d dec_d]
+ [pk_d sc_d chop_d inv_d rep_d ri_d cmp_d lk_d cl_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] tunectl
adac [pk_d sc_d chop_d inv_d rep_d ri_d cmp_d lk_d cl_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [park sc chop dvinv rep_en rst_int cmp_clk locked clamped b8 b7 b6 b5 b4 b3 b2 b1 b0] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=1n t_fall=1n

* the code as a number (for the replica's gm and for the prints)
bcode code 0 v=(256*v(b8)+128*v(b7)+64*v(b6)+32*v(b5)+16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0))/{vdd}
* signs: sgn = -1 while dvinv is high, chs = -1 while chop is high
bsgn sgn 0 v=1-2*v(dvinv)/{vdd}
bchs chs 0 v=1-2*v(chop)/{vdd}

* replica: current into the virtual ground vg, none while parked (else 17 periods of it against 16 of Cs)
brep 0 vg i=(v(rep_en)/{vdd})*(1-v(park)/{vdd})*{g0}*v(code)/256*(v(sgn)*{dv}+v(chs)*{vosr})
* Cs: phase 1 to -sgn dv, phase 2 to vg (thresholds apart so the phases do not overlap)
bsmp ns 0 v=-v(sgn)*{dv}
s1 na ns sc 0 swp1
s2 na vg 0 sc swp2
.model swp1 sw vt={0.66*vdd} vh=0 ron=100 roff=1e12
.model swp2 sw vt={-0.33*vdd} vh=0 ron=100 roff=1e12
cs na 0 {cs}
* integrator
eop vo 0 0 vg 1e5
cf vg vo {cf}
srst vg vo rst_int 0 swr
.model swr sw vt={0.5*vdd} vh=0 ron=1k roff=1e12
* comparator: sign of -v(vo) + vosc, latched at cmp_clk's rising edge
bcmp cmpin 0 v=-v(vo)+{vosc}
acmp [cmpin] [cmp_raw] cmpb
.model cmpb adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
aff cmp_raw cmp_d null null dec_d null ffm
.model ffm d_dff clk_delay=1n
