# First cut against the architecture's budgets: current at tt, noise at ss_hot and ff_cold

## Supply current at tt, 1.8 V, 27 C (dev/channel current bench, each block fed through its own
## 0 V source; a block's figure includes its 1 uA ib diode)

| block | 5 kHz end (vt_lo) | 10 kHz setting (vt = 0.151 V) | vt_hi | budget |
|---|---|---|---|---|
| preamp | 26.5 uA | 26.5 uA | 26.5 uA | <= 28 uA |
| biquad (4 bdota) | 30.6 uA | 46.2 uA (11.6 uA each) | 53.9 uA (13.5 uA each) | 4 x <= 12 uA |
| bias, without iref | 2.0 uA | 2.0 uA | 2.0 uA | <= 6 uA with iref |
| iref | 1.0 uA | 1.0 uA | 1.0 uA | (in the bias's budget) |
| channel, from vdd | 60.1 uA | 75.7 uA (136 uW) | 83.4 uA (150 uW) | 88.9 uA (160 uW); plan 82 uA |

The bdota is over its 12 uA at vt_hi (13.5 uA): the triode and feed-forward branches grow with vt. The
channel still meets the power row at the worst point of the span (power bench, tt: 150 uW at vt_hi).

## Input-referred noise, 10 Hz to 10 kHz, cutoff at 10 kHz (noise bench with bench/noise_groups.py,
## whole run of signoff/cirtri.toml; each share is the root of the sum of its devices' squares)

| share | ss_hot | ff_cold | tt | budget (each at its own worst corner) |
|---|---|---|---|---|
| preamp OTA | 3.23 | 3.03 | 3.10 | 3.8 (ss_hot) |
| pseudo-resistors | 2e-5 (not modelled) | 2e-5 (not modelled) | 2e-5 | 0.5 (ff_hot) |
| biquad (4 bdota) | 2.82 | 4.38 | 3.43 | 3.5 (ff_cold) |
| each bdota (OTA 1 / 2 / 3 / 4) | 1.40 / 1.39 / 1.39 / 1.47 | 2.16 / 2.16 / 2.16 / 2.28 | 1.70 / 1.69 / 1.69 / 1.79 | |
| bias | 1e-5 | 2e-6 | 9e-7 | 0.3 |
| electrodes (2 x 10 kOhm) | 1.96 | 1.75 | 1.83 | 1.95 at 70 C |
| total (row noise) | 4.71 | 5.60 | 4.97 | 6 |

The biquad's share is over its budget at ff_cold (4.38 against 3.5 uVrms) and ff_hot (4.44): at the
fast corners the 10 kHz setting needs less Vsd (vt = 0.117 V at ff_cold), where gds1/gmb1 and gm7/gmb1
are largest (design review R3). The row still holds (5.60 and 5.88 uVrms) because the preamplifier
is under its share. The pseudo-resistors' noise is not in the figures: ngspice gives the kit's
junction conduction no noise (doc/notes/preamp-simulation-limits.md); a hand estimate from their
resistance at ff_hot is 0.25 to 0.35 uVrms, which would add under 0.02 uVrms to the total in RSS.
The bias block's share is near zero because its noise reaches the channel as common mode.
