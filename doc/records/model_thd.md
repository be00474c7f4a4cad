# The model's THD: against output amplitude and against frequency

Made by `python3 tools/model_records.py build/signoff/cirtri.sim.model/spec/model/tt thd` on commit 281a065 Pending: model_fc met at every corner (0.054 to 0.256%), the model and its bench built, F2 caught by model_fc (signoff run --only faults: 28.3 to 29.1%) (with uncommitted changes), in 6 s of Icarus. Parameters: build/signoff/cirtri.sim.model/spec/model/tt/cirtri_params.txt, whose header reads:

> Cirtri model parameters, corner tt (1.8 V, 27 C), made by the model bench
> (bench/model/model_bench.py) from block simulations: bdota extracted, preamp and bias schematic.
> The OTA's two-port at each vt is taken at the model's own fc there: 2874.1 Hz, 9996.6 Hz, 14463.7 Hz.
> Names and units: model/README.md.

vt = vt_2 = 0.152354 V (the 10 kHz setting of that run). THD from harmonics 2 to 9 of the differential output over five whole periods after 4 ms (model/tb_cirtri.sv, mode thd); the input amplitude is set from the model's linear gain, so out_vpp is what came out.

| f (Hz) | out (Vpp) | THD (dB) | HD3 (dB) |
|---|---|---|---|
| 1000 | 0.1000 | -114.84 | -114.84 |
| 1000 | 0.2000 | -102.83 | -102.83 |
| 1000 | 0.3000 | -95.79 | -95.79 |
| 1000 | 0.4000 | -90.80 | -90.80 |
| 1000 | 0.5000 | -86.92 | -86.92 |
| 1000 | 0.6000 | -83.76 | -83.76 |
| 1000 | 0.7000 | -81.09 | -81.09 |
| 1000 | 0.8000 | -78.77 | -78.77 |

Against frequency, 0.5 Vpp out:

| f (Hz) | out (Vpp) | THD (dB) | HD3 (dB) |
|---|---|---|---|
| 100.0 | 0.5000 | -107.12 | -108.20 |
| 200.0 | 0.5000 | -100.42 | -100.52 |
| 500.0 | 0.5000 | -92.86 | -92.86 |
| 1000.0 | 0.5000 | -86.93 | -86.93 |
| 2000.0 | 0.5000 | -81.53 | -81.53 |
| 3333.3 | 0.5000 | -80.21 | -80.21 |
| 5000.0 | 0.5000 | -83.71 | -83.71 |

Result: at 0.5 Vpp, 1 kHz: -86.92 dB against the specification's -40 dB (met by the model); at 0.8 Vpp: -78.77 dB against the stretch goal's -45 dB (met by the model).

What the model holds of distortion: each OTA's cubic term, fitted to that OTA's own DC transfer curve (inputs swept, outputs held at vcm) at 0.25 V peak, and nothing else: not the output swing's effect on the OTAs, the common-mode loops, the level shifters' body window at 0.8 Vpp (Cirtri architecture, Levels) or the preamplifier. The transistors' own THD comes from the thd and thd08 benches; see model/README.md for how far apart the two are.
