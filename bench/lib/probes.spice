* Inner nodes that the benches probe, as control variables (names of cir/cirtri.spice, cir/biquad.spice
* and cir/bdota.spice):
* th_bodies: the body nodes of every body-driven device: in each of the four filter OTAs, bp carries
*   the bodies of M2 and M13, bn those of M1 and M14 (level-shifter outputs);
* su_n1p, su_n1n: the biquad's node n1;
* su_sp, su_sn: the preamplifier's summing nodes (Cin, Cf, pseudo-resistors and the OTA's input gates).
.control
set th_bodies = ( xdut.xbq.xo.x1.bp xdut.xbq.xo.x1.bn xdut.xbq.xo.x2.bp xdut.xbq.xo.x2.bn xdut.xbq.xo.x3.bp xdut.xbq.xo.x3.bn xdut.xbq.xo.x4.bp xdut.xbq.xo.x4.bn )
set su_n1p = xdut.xbq.xo.n1p
set su_n1n = xdut.xbq.xo.n1n
set su_sp = xdut.xpre.sp
set su_sn = xdut.xpre.sn
.endc
