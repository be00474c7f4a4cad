# tune_sc: the replica's bodies 0.74 V below their sources on waking (fixed)

**Seen.** bench/tune_sc.sp at tt, waking from the asleep operating point: the replica's body-to-source
voltage reached 0.74 V, against the 0.4 V limit (W5). With the first fix alone it still reached 0.59 V,
and with the second one 0.57 V.

**Cause.** Three effects add up.
1. Asleep, nothing biases the dv pair or vcmc, so they leak down (0.11 V at the asleep operating point)
   and the replica's inputs with them. When the footers close, the level shifters pull the bodies down to
   that level plus one Vsg.
2. The replica's own ib node needs a few microseconds to come down from its asleep level, and until then
   its pull-ups carry almost nothing. A level shifter with no current sits one threshold above its input,
   so even inputs at vcm leave the bodies about 0.45 V low.
3. After release, the virtual grounds' CM (the replica's outputs) rang for microseconds. The replica's
   CMFB was drawn for the filter's 20 and 40 pF, not for Ci and Cs alone.

**Fix.** XSvc holds vcmc, and through the 50 kOhm resistors the dv pair, at vcm while the cell is asleep
or not yet ready. A ready signal rises when a 0.05 uA ramp into 0.985 pF, started by the cell's own bias,
crosses the slow inverter's threshold. Until then the input chopper is open and the replica's inputs are
held at vdd, so its level shifters carry no current and its bodies stay at their sources. Two 1.8 pF
capacitors on each virtual ground load its CM. The same bench at tt then reads 0.33 V waking and 0.13 V
asleep, and the replica's inputs leave vdd 13.2 us after rep_en rises. At the other four corners
(signoff sim with --corner, schematic, final cell) it reads 0.35 to 0.37 V waking, 0.04 to 0.17 V asleep
and 12.5 to 13.8 us.

The tie connects vcm to vcmc only asleep. It moves the channel's vcm by the follower's offset times the
capacitance on vcmc at each sleep, which the lead's disturbance bench should see.
