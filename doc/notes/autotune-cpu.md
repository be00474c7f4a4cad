# Autotune: the first lock transient did not fit the CPU budget

The first timed run of the autotune bench at tt (tunectl at its defaults: NH = 8, T_WAKE = 32,
T_DAC = 16; the loop alone, vtr loaded by the filter OTAs' vtune capacitance; 624 us from rst_n to the
end of the first tracking measurement) was stopped by signoff's 10-minute limit. A 50 us cut of the same
deck, run by hand in ngspice, took 65 CPU-s: 15,841 time points, 4,123 of them rejected, about 1.3
CPU-s a microsecond against the 0.075 that the kit notes measured on a loop without the integrator,
the choppers, the comparator and the DAC.

Two causes, two fixes:
- ngspice lowers trtol from 7 to 1 for the whole circuit when an XSPICE A device is present. The logic
  meets the circuit only through bridges, so the lock deck sets `set xtrtol=7` back to the default:
  the same 50 us then took 37 CPU-s and 6,316 points (Gear integration instead took 53 CPU-s).
- The bench runs tunectl with shorter waits and integrations than its defaults (NH = 4, T_DAC = 4;
  T_WAKE stays 32, the replica's wake), through the approximation only; the lock time at the defaults
  comes from Icarus alone (lock_defaults_ms).

The comparator's decisions need steps of 0.1 ns or less (note tune-cmp-time-step), so a PWL source with a
corner every 0.1 ns over the first 15 ns of each strobe keeps the step short there and nowhere else.

**Within the budget at tt.** On the same deck the autotune bench took 172 CPU-s run alone
(`signoff sim signoff/cirtri.toml autotune --corner tt`: 135 CPU-s up to the end of the lock transient, 174 s wall) and
221 CPU-s inside the whole run of `.ci/run` on a clean clone at commit 2e2edb6 (189 CPU-s up to the end of the lock
transient, eight runs sharing the cores), against the 240 CPU-s of the budget. The 283 CPU-s recorded
before came from an earlier whole run under the same sharing; the margin is thin, and the other corners
and 0.5 MHz (twice the lock transient) are not timed yet.
