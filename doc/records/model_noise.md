# The model's input-referred noise: a long record against the channel's .noise

Made by `python3 tools/model_records.py build/signoff/cirtri.sim.model/spec/model/tt noise 60` on commit af21397 Model header: the common-mode term's quasi-static assumption as far as it was checked, in 1045 s of Icarus. Parameters: build/signoff/cirtri.sim.model/spec/model/tt/cirtri_params.txt, whose header reads:

> Cirtri model parameters, corner tt (1.8 V, 27 C), made by the model bench
> (bench/model/model_bench.py) from block simulations: bdota extracted, preamp and bias schematic.
> The OTA's two-port at each vt is taken at the model's own fc there: 2874.1 Hz, 9996.6 Hz, 14463.7 Hz.
> Names and units: model/README.md.

The .noise density: build/signoff/cirtri.sim.model/spec/model/tt/ch_noise (the same run's channel deck, at vt10 = 0.152354 V). Model: noise on, input at zero, vt = vt_2, 60 segments of 0.4 s (24 s, seed 1), Hann window, on block means of 10 steps (their response divided out), each frequency the mean of its bin and its two neighbours (2.5 Hz apart), the output's periodogram divided by the model's own |H|^2 (model/tb_cirtri.sv, mode noise). The fit is the model's target, sw + kf/f with sw = 1.318e-15 V^2/Hz, kf = 8.528e-13 V^2.

| f (Hz) | model (nV/rtHz) | .noise (nV/rtHz) | fit (nV/rtHz) | model/.noise (power) | within 30% |
|---|---|---|---|---|---|
| 12.5 | 294.3 | 247.6 | 267.3 | 1.413 | no |
| 20 | 204.5 | 201.0 | 210.7 | 1.034 | yes |
| 50 | 137.1 | 136.3 | 135.7 | 1.011 | yes |
| 100 | 98.4 | 103.0 | 99.2 | 0.912 | yes |
| 200 | 72.0 | 79.2 | 74.7 | 0.826 | yes |
| 500 | 53.6 | 58.4 | 55.0 | 0.843 | yes |
| 1000 | 44.2 | 48.4 | 46.6 | 0.835 | yes |
| 2000 | 40.8 | 42.0 | 41.8 | 0.945 | yes |
| 5000 | 38.8 | 37.3 | 38.6 | 1.083 | yes |
| 9997.5 | 38.3 | 35.8 | 37.5 | 1.144 | yes |

Result: worst power ratio off by 41%; outside 30% at 12.5 Hz.

The statistics: three bins of each of the segments, about 7% of spread (one sigma) on each power figure; the fit itself departs from the .noise density by up to the model bench's mb_noise_fit_worst_pct.
