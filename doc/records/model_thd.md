# The model's THD: against output amplitude and against frequency

Made by `python3 tools/model_records.py build/signoff/cirtri.sim.model/spec/model/tt thd` on commit f8b5e2f THD record on the model with the common-mode term: -52.2 dB at 0.5 Vpp, -43.9 dB at 0.8 Vpp (1 kHz, tt) (with uncommitted changes), in 13 s of Icarus. Parameters: build/signoff/cirtri.sim.model/spec/model/tt/cirtri_params.txt, whose header reads:

> Cirtri model parameters, corner tt (1.8 V, 27 C), made by the model bench
> (bench/model/model_bench.py) from block simulations: bdota extracted, preamp and bias schematic.
> The OTA's two-port at each vt is taken at the model's own fc there: 2874.1 Hz, 9996.6 Hz, 14463.7 Hz.
> Names and units: model/README.md.

vt = vt_2 = 0.152354 V (the 10 kHz setting of that run). THD from harmonics 2 to 9 of the differential output over five whole periods after 4 ms (model/tb_cirtri.sv, mode thd); the input amplitude is corrected until the output's fundamental lies within 0.2% of each level, and out_vpp is what came out.

| f (Hz) | out (Vpp) | THD (dB) | HD3 (dB) |
|---|---|---|---|
| 1000 | 0.1000 | -80.27 | -80.27 |
| 1000 | 0.2002 | -68.20 | -68.20 |
| 1000 | 0.3000 | -61.15 | -61.15 |
| 1000 | 0.4000 | -56.13 | -56.13 |
| 1000 | 0.4999 | -52.21 | -52.21 |
| 1000 | 0.5999 | -49.00 | -49.00 |
| 1000 | 0.6997 | -46.27 | -46.27 |
| 1000 | 0.7994 | -43.89 | -43.89 |

Against frequency, 0.5 Vpp out:

| f (Hz) | out (Vpp) | THD (dB) | HD3 (dB) |
|---|---|---|---|
| 100.0 | 0.4999 | -52.15 | -52.15 |
| 200.0 | 0.4999 | -52.15 | -52.15 |
| 500.0 | 0.4999 | -52.16 | -52.16 |
| 1000.0 | 0.4999 | -52.21 | -52.21 |
| 2000.0 | 0.4999 | -52.89 | -52.89 |
| 3333.3 | 0.5000 | -56.34 | -56.34 |
| 5000.0 | 0.5000 | -65.81 | -65.81 |

Result: at 0.5 Vpp, 1 kHz: -52.21 dB against the specification's -40 dB (met by the model); at 0.8 Vpp: -43.89 dB against the stretch goal's -45 dB (not met by the model).

Against the transistors (thd and thd08 benches, tt, README's table): at 0.5 Vpp the model's -52.2 dB lies 4.8 dB under the transistors' -47.4 dB; at 0.8 Vpp the model's -43.9 dB lies 11.2 dB under the transistors' -32.7 dB. The model's THD is not the channel's: at 0.5 Vpp it stands for the biquad alone (note model-thd-gap).

What the model holds of distortion: each OTA's cubic term, fitted to that OTA's own DC transfer curve (inputs swept, outputs held at vcm) at 0.25 V peak, and the common-mode term (note model-thd-gap): the output common mode kq y^2 that each OTA's CMFB leaves on a net swinging y, and gm's slope kc in the input common mode of the OTAs that net drives, both from the OTA alone at DC. The common-mode loops are taken as fast (quasi-static), which the biquad's 2 kHz common mode bears out at 1 kHz but nothing shows above. Not held: the preamplifier's own distortion and its output common mode, the level shifters' body window at 0.8 Vpp (Cirtri architecture, Levels), the jump of the OTA's CMFB beyond 0.2 V of differential output at vt_hi. The model's figures are not the channel's: the transistors' THD comes from the thd and thd08 benches, and model/README.md gives how far apart the two are.
