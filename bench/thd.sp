thd: THD at 1 kHz for 0.5 Vpp differential output, cutoff set to 10 kHz
* Rows: thd (thd_db), vsb (vsb_max_v) at every corner; the project's rows thd_mismatch (thd_db) and
* vsb_mismatch (vsb_max_v) over the 30 fixed-seed mismatch samples at tt (design review V4). vsb_min_v,
* printed beside them, is the pull-ups' headroom. out_vpp is the output it measured at (0.5 Vpp within
* 1%, else the run fails). See bench/lib/thd.spice for the method.
.param opp = 0.5
.csparam opp = {opp}
.include $ROOT/bench/lib/channel.spice
.include $ROOT/bench/lib/thd.spice
.end
