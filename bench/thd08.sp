thd08: THD at 1 kHz for 0.8 Vpp differential output, cutoff set to 10 kHz
* Rows: thd_stretch (thd_db); vsb_max_v is recorded, not a row here (Cirtri architecture, Levels: the
* 0.8 Vpp stretch needs an inner-rail mode not built yet). out_vpp is the output it measured at (0.8 Vpp
* within 1%, else the run fails; design review V6). See bench/lib/thd.spice for the method.
.param opp = 0.8
.csparam opp = {opp}
.include $ROOT/bench/lib/channel.spice
.include $ROOT/bench/lib/thd.spice
.end
