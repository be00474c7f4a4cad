thd: THD at 1 kHz for 0.5 Vpp differential output, cutoff set to 10 kHz
* Rows: thd (thd_db), vsb (vsb_max_v). See bench/lib/thd.spice for the method.
.param opp = 0.5
.csparam opp = {opp}
.include $ROOT/bench/lib/channel.spice
.include $ROOT/bench/lib/thd.spice
.end
