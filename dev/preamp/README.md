# dev/preamp: design benches of the preamplifier (cir/preamp.spice)

Run from the project root, e.g. `signoff sim dev/preamp/preamp.toml corner --corner ss_hot`
(`--schematic` for the benches that read device parameters: op, noise). Bias stand-ins for the bias
block and the 1 pF next-stage loads are in common.inc: `Iib ib 0 1u`, and vcm from the replica the
bias block holds (cir README, "vcm"), so vcm follows the corner (0.90 tt, 0.70 ss_hot, 0.60 ss_cold,
1.12 ff_cold, 1.22 ff_hot V as measured here).

| bench | what |
|---|---|
| corner.sp | one run a corner: op (current, output CM against vcm, headroom), closed-loop gain at 1 kHz, -3 dB corners, OTA open-loop gain, differential and CMFB loop gains (voltage injection at sp/gp, sn/gn and cmo/cmg as the stab bench will; the CMFB loop also by Middlebrook's combined injection) |
| op.sp | operating point with device gm, Cgg, currents (`--schematic`) |
| stab.sp | the loop-gain part of corner.sp on its own |
| noise.sp | .noise 10 Hz-10 kHz, source the differential electrode voltage; noise_post.py groups the integrated contributions (OTA devices, pseudo-resistors, electrodes) |
| thd.sp | 1 kHz, 0.5 Vpp differential out, from the op; thd_post.py reads the fourier THD |
| cmrr.sp | CMRR at 50 Hz, output offset and CM error; run with `--samples 5` |
| prchar.sp | one pseudo-resistor pair's resistance at zero bias (gmin 1e-18) |

gain.sp (closed-loop gain and corners) and capmm.sp (one MIM instance's capacitance) became the model
bench's characterisation decks bench/model/preamp.sp and bench/model/mim.sp.

stab.sp and corner.sp `.include $ROOT/cir/preamp.spice` because they instantiate preamp_open,
which is not a listed cell: signoff writes a cell's file into cells.spice only when the deck names
the cell itself.

## Figures (schematic, 1 pF loads, 10 kOhm electrodes)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| supply current, uA (incl. the 1 uA ib diode) | 26.49 | 26.41 | 26.26 | 26.58 | 26.71 | corner |
| vcm, V | 0.899 | 0.704 | 0.600 | 1.117 | 1.221 | corner |
| output CM - vcm, mV | -4.2 | -3.4 | -5.7 | -3.7 | -0.9 | corner |
| closed-loop gain at 1 kHz, dB | 39.83 | 39.69 | 39.67 | 39.96 | 39.96 | corner |
| high-pass -3 dB, Hz | 0.133 | 0.303 | 0.115 | 0.149 | 0.394 | corner |
| low-pass -3 dB, kHz | 139.7 | 132.1 | 143.9 | 145.7 | 133.4 | corner |
| OTA open-loop gain at 1 Hz (CMFB sense load), dB | 80.4 | 79.4 | 78.5 | 79.8 | 79.2 | corner |
| differential loop: crossing kHz / margin deg | 180 / 106.4 | 172 / 107.1 | 192 / 108.4 | 185 / 105.7 | 167 / 104.9 | corner |
| CMFB loop, voltage injection: MHz / deg | 0.837 / 73.5 | 0.756 / 78.2 | 0.854 / 78.3 | 0.928 / 67.9 | 0.811 / 68.7 | corner |
| CMFB loop, Middlebrook: MHz / deg | 0.896 / 68.9 | 0.810 / 73.4 | 0.914 / 73.8 | 0.993 / 63.1 | 0.869 / 63.9 | corner |
| tail Vsd / fold node / top Vsd, V | 0.47 / 0.34 / 0.32 | 0.48 / 0.40 / 0.35 | 0.45 / 0.34 / 0.30 | 0.46 / 0.30 / 0.31 | 0.49 / 0.35 / 0.36 | corner |
| ib pin voltage, V | 1.120 | 0.928 | 0.825 | 1.334 | 1.436 | corner |

Noise (noise bench, input-referred, 10 Hz-10 kHz):

| | tt | ss_hot |
|---|---|---|
| total incl. electrodes, uVrms | 3.58 | 3.75 |
| preamp transistors other than pseudo-resistors, uVrms | 3.09 | 3.21 |
| electrodes (2 x 10 kOhm), uVrms | 1.82 | 1.95 |
| density at 10 Hz / 100 Hz / 1 kHz / 10 kHz, nV/rtHz | 219 / 85 / 40 / 29 | 219 / 85 / 42 / 32 |

Pseudo-resistors: 2e-5 uVrms in .noise (their junction conduction is noiseless in ngspice); by hand
from the ff_hot resistance, 0.25 to 0.35 uVrms (docs note "Preamp: what the simulator does not show").

Others at tt: THD -90.7 dB at 0.502 Vpp differential output, 1 kHz (thd bench), with a 10 mV peak-to-
peak output CM ripple at 2 kHz from the triode sense strings' nonlinearity; input pair Cgg 1.38 pF
(op bench; 1.33 to 1.46 pF over the corners before the last mirror change); input pair 7.97 uA each,
gm 138 uS (op bench). Mismatch, 5 fixed-seed samples at tt (cmrr bench): CMRR at 50 Hz 90.6 to
123 dB, output offset -1.12 to +1.18 mV, output CM error -16.8 to +11.7 mV.
