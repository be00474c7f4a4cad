# Start-up: the summing nodes stay where the electrodes' ramp puts them

Design review V7. Runs are `signoff sim signoff/cirtri.toml BENCH --corner ... --samples 0` unless named
otherwise; the dev bench is dev/channel/ststate.sp (`signoff sim dev/channel/channel.toml ststate`,
`--at secm=...` for the electrodes' common mode).

**Seen.** After the start-up drive (vdd and the electrodes' common mode ramp from zero in 10 us), the
preamplifier's summing nodes sp/sn end far from their operating point and do not move: their common mode
against the operating point, at the end of the 12 ms start-up run (startup bench, `sum_cm_mv`, worst of
the three vt): +24.2 mV (tt), +126.9 (ss_hot), +229.8 (ss_cold), -100.3 (ff_cold), -206.9 (ff_hot).
Between 1 and 2 ms they moved by less than 0.1 mV (ststate, 10 kHz setting, every corner).

**Cause.** sp/sn have no DC path but the pseudo-resistors. During the ramp they follow the electrodes'
common mode through Cin (20 pF, against 1.4 pF of input gates and 0.2 pF of Cf), so they end near 0.92 x
vdd/2, while the operating point puts them at the output common mode, vcm (0.61 V at ss_cold against
vdd/2 = 0.81 V; 1.22 V at ff_hot against 0.99 V). The pseudo-resistors move them with Cin's time
constant, hours.

**What the channel does from there** (startup bench, 10 kHz setting for the gain, worst of the three vt
for the common modes): the 1 kHz gain after start-up, from a 0.2 Vpp tone, 39.885 dB (tt; 39.876 at the
operating point), 39.749 (ss_hot; 39.715), 39.868 (ss_cold; 39.709), 40.000 (ff_cold; 40.011), 39.982
(ff_hot; 40.004); output and n1 common modes within 0.12 mV of the operating point; the preamplifier's
output common mode -0.56 mV (tt), -4.7 (ss_hot), -21.2 (ss_cold), +1.6 (ff_cold), +3.2 (ff_hot), against
the bench's 25 mV. The margin at ss_cold is small. There the summing nodes leave the input pair's tail
0.21 V (0.43 V at the operating point; a scratch print on the ststate run), the tail carries less, and
the CMFB, whose gain is kept low for the CM loop's stability (cir/preamp.spice), supplies the difference
with a common-mode error (its gate node moved -22 mV). With the electrodes' common mode ending 5, 10,
30, 60 and 100 mV above vdd/2 (ststate, ss_cold, secm), the summing nodes sat 235, 240, 259, 289 and 325
mV above their operating point and the preamplifier's output common mode moved -23.1, -25.3, -37.0,
-72.1 and -383 mV (the last with the gain at 25.1 dB: the preamplifier no longer works); at ss_hot +0.1
and +0.2 V gave -18.7 and -145.8 mV; at ss_cold -0.2 V gave -0.9 mV. The preamplifier holds its output
common mode within 25 mV while the summing nodes stay within about 0.24 V above their operating point at
the slow corners.

## Attempt: a power-up fast settle (built, measured, removed)

**What.** In cir/preamp.spice, six pseudo-resistor pairs a side in place of three, and across each pair
a pfet_01v8_lvt W=0.42 L=0.35 in the pair's own well (its junctions double the pair's; six pairs with
switches were to hold the resistance of three pairs alone), gates at a node pu: a 4.0 pF MIM to vss
charged from vdd by ten lvt W=0.42 L=20 in series mirrored from ib (about 2 nA). pu starts at 0 V and
rises at 0.41 to 0.76 V/ms (ss_cold to ff_hot); while it is low the switches short each string, so sp/sn
settle to their outputs.

**Figures.** startup bench, with sp, sn and pu each required within 25 mV of the operating point: met,
settle_ms 3.39 (tt), 4.34 (ss_hot), 4.18 (ss_cold), 2.77 (ff_cold), 2.83 (ff_hot), set by pu reaching
vdd; the summing nodes within 25 mV of their operating point 39, 63 and 36 us after the ramp (tt,
ss_cold, ff_hot: a scratch measure on the bench's run) and 0.2 to 1.5 mV from it at the end. At tt: gain
39.880 dB (39.876 before), noise 4.345 uVrms (4.917 at ff_hot; the project's results table before: 4.35
and 4.91), thd -47.36 dB (-47.4), stab rows within 0.1 deg of the table's; high-pass corner 0.122 Hz
(tt) to 0.272 Hz (ff_hot), from 0.129 to 0.381. The cmrr bench's worst sample fell from 86.3 to 80.6 dB
and thd's vsb_mismatch went from 0.4073 to 0.39989 V: the same samples drawn differently (34 more MOS
and a MIM ahead of the biquad take the first draws). The circuit as it was, with the new devices present
but tied off, read 80.595 dB and 0.399989 V.

**Failure.** The overload bench (20 mV, 10 ms electrode pulse) then failed at ff_cold and ff_hot: the
output was still 1.07 and 0.92 V from its value before the pulse 12 ms after it (42 mV at tt; the
circuit without switches: 2 to 25 mV). During the pulse the preamplifier's high output sits 0.13 V below
vdd at ff_hot, 0.12 V at ff_cold and 0.16 V at tt (a scratch print on the overload run: 1.846, 1.864 and
1.635 V), so the switches next to it have their gate (pu = vdd) only that much above their source. A
scratch deck (one W=0.42 device, gate at vdd, source x below vdd, drain 0.1 V below the source, ff_hot)
gave for the lvt L=0.35 switch 10.6 nA at x = 0.08 V, 0.36 nA at 0.25 V, 3.6 pA at 0.45 V and 0.2 pA at
0.6 V (the floor, gmin across the drain junction, is 0.1 pA); lvt L=10, 5.5 pA at 0.08 V. Each leaking
switch shorts its pair and hands the string's voltage to the next one, so the string conducts from the
output to the summing node during the pulse. A regular-Vt switch leaks at the floor there (0.3 pA at x =
0.02 V, L=0.35), but it cannot turn on at ss_cold, where the switch's gate sees only vcm = 0.6 V at
power-up (the lvt L=0.35 switch: 185 kOhm there, L=1: 1.37 MOhm). Keeping the strings away from vdd
would take a clamp or a divided drive at the preamplifier's outputs, which load an OTA whose output
resistance is about 70 MOhm by hand (80 dB over the input pair's 138 uS); not tried.

## Choice: the bench shows the channel working where start-up leaves the summing nodes

The channel does its job from the start-up state at every corner (gain within 0.2 dB of the operating
point's, each common mode within the bench's 25 mV), with nothing added to the circuit; the fast settle
that was built fixed the summing nodes but broke the overload row at the fast corners for a reason of
the devices (an lvt switch that turns on at ss_cold leaks next to vdd at ff). bench/startup.sp therefore
keeps its checks and adds the 1 kHz gain after start-up at the 10 kHz setting (a 0.2 Vpp tone from 9 ms,
read over 10 to 12 ms), which must lie within the gain row (39 to 41 dB), and records the summing nodes'
common mode (sum_cm_mv).

**Left open.** The margin at ss_cold is thin: the preamplifier's output common mode ends 21.2 mV from
the operating point against 25, and electrodes whose common mode ends 10 mV above vdd/2 at power-up
break it (-25.3 mV). Any slow rise of the electrodes' common mode after power-up reaches the summing
nodes the same way and stays for hours. What serves both is a wider upper input common-mode range in the
preamplifier at the slow corners (the tail's headroom, or a CMFB of more DC gain), a change of the
preamplifier with its own reruns; it is not made here.

## The overload bench rests on the same nodes

R8 expected the recovery to take the pseudo-resistors' time constant with Cf (0.2 s at tt). The overload
bench reads 0.075 to 0.123 ms at the five corners: in 10 ms the pseudo-resistors pass little charge. The
pulse charges the strings' inner nodes instead (a scratch run at ff_hot: at the pulse's end rp1 sat 0.29
V and rpm1 0.56 V above sp), and their charge returns through the strings to the summing nodes
afterwards, so the differential output moves on by out_slow_mv 16.0 (tt), 20.0 (ss_hot), 6.0 (ss_cold),
13.5 (ff_cold) and 40.3 mV (ff_hot), reached 63 to 170 ms after the pulse, and decays. The bench runs
300 ms past the pulse so that this excursion is held to the 50 mV too; ff_hot's 40.3 mV is the row's
thinnest margin.
