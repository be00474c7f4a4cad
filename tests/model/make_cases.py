#!/usr/bin/env python3
"""Writes the synthetic inputs of the model's tests into tests/cases/model/ (run once; the files are
committed). Each has a known answer, derived and asserted in tests/model/test_model.py.
params_tt.txt is not made here: it is the model bench's parameter file at tt (see its header)."""
import math
import os

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cases", "model")


def write(name, header, rows):
    with open(os.path.join(HERE, name), "w") as out:
        if header:
            out.write("".join(f"# {line}\n" for line in header))
        for row in rows:
            out.write(" ".join(f"{value:.12e}" if isinstance(value, float) else str(value) for value in row) + "\n")


def freqs(f0, f1, per_decade):
    n = round(math.log10(f1 / f0) * per_decade)
    return [f0 * 10 ** (k / per_decade) for k in range(n + 1)]


def butter(f, f0=8000.0, gain=100.0):
    s = 2j * math.pi * f
    w0 = 2 * math.pi * f0
    return gain * w0 ** 2 / (s * s + s * w0 * math.sqrt(2) + w0 ** 2)


# .ac tables as wrdata writes them (f, re, im), no header lines
ac = [(f, butter(f).real, butter(f).imag) for f in freqs(1e3, 200e3, 100)]
write("ac_butter_8k.txt", None, ac)
bad = [list(row) for row in ac]
bad[40][1] = "1.2.3"
write("ac_garbled.txt", None, bad)
write("ac_flat.txt", None, [(f, 100.0, 0.0) for f in freqs(1e3, 200e3, 100)])

# transfer curves (vd, (I(outp) - I(outn))/2), 25 mV steps from -0.3 to 0.3 V as the bdota deck
xs = [k * 0.025 for k in range(-12, 13)]


def mobility(x, theta=0.8, k=0.3, v0=0.38, c=0.1, g=1e-5):
    f = lambda u: (u - c) / (1 + theta * u)  # noqa: E731
    return g * (f(v0 + k * x / 2) - f(v0 - k * x / 2)) / 2


write("curve_theta_0p8.txt", None, [(x, mobility(x)) for x in xs])
write("curve_c3_m0p1.txt", None, [(x, 1e-6 * (x - 0.1 * x ** 3)) for x in xs])
write("curve_short.txt", None, [(x, 1e-6 * x) for x in xs if abs(x) <= 0.2 + 1e-9])

# the common-mode term: transfer curves at input CM +-20 mV and 0 of gm (1 + kc xc) f(x), kc = -0.9,
# f(x) = x - 0.1 x^3; and v(cmo) against the outputs' difference vdo for e = kq vdo^2, kq = 0.16, with
# v(cmo) = 0.6 - 0.45 e (slope 0.45 per volt of the outputs' common mode, as the bdota deck reads it)
for name, xc in (("curve_cm_p.txt", 0.02), ("curve_cm_m.txt", -0.02), ("curve_cm_0.txt", 0.0)):
    write(name, None, [(x, 1e-6 * (1 - 0.9 * xc) * (x - 0.1 * x ** 3)) for x in xs])
write("cmo_kq_0p16.txt", None, [(x, 0.6 - 0.45 * 0.16 * x * x) for x in xs])

# input-referred noise density (f, V/rtHz) of sw + kf/f, as the channel deck writes it
write("noise_known.txt", None, [(f, math.sqrt(9e-16 + 5e-13 / f)) for f in freqs(10, 10e3, 20)])
write("noise_garbled.txt", None, [(f, math.sqrt(9e-16 + 5e-13 / f)) if k != 7 else (f, 1.0, 2.0)
                                  for k, f in enumerate(freqs(10, 10e3, 20))])

# two-port tables of a frequency-independent OTA (f, re, im, f, re, im)
yin, yout = [], []
for f in freqs(200, 100e3, 20):
    w = 2 * math.pi * f
    yin.append((f, 1.8e-6, -0.5e-12 * w, f, 0.0, 7e-15 * w))
    yout.append((f, 6e-9, 0.2e-12 * w, f, 0.0, -3e-15 * w))
write("yin_flat.txt", None, yin)
write("yout_flat.txt", None, yout)

# parameter files for the model itself
ideal = {"vdd": 1.8, "vcm": 0.9, "a0": 100, "fhp": 1e-3, "flp": 1e6, "c1_unit": 20e-12, "n_c1": 1,
         "c2_unit": 38e-12, "n_c2": 1, "c_adc": 2e-12, "cw_n1": 0, "cw_out": 0, "sw": 1e-15, "kf": 1e-12}
points = {"vt": (0.04, 0.14, 0.24), "gm": (0.89e-6, 1.78e-6, 2.67e-6), "cgm": (0, 0, 0), "go": (0, 0, 0),
          "cin": (0, 0, 0), "cout": (0, 0, 0), "c12": (0, 0, 0), "theta": (0, 0, 0), "k": (0.3, 0.3, 0.3),
          "v0": (0.38, 0.38, 0.38), "kq": (0, 0, 0), "kc": (0, 0, 0)}
lines = [f"{name} = {value:.10g}" for name, value in ideal.items()]
lines += [f"{name}_{k + 1} = {values[k]:.10g}" for name, values in points.items() for k in range(3)]
head = ["An ideal biquad: C1 = 20 pF, C2 = 38 + 2 pF, no go, no pin capacitance, gm 0.89, 1.78, 2.67 uS:",
        "Q = sqrt(C1/C2) = 0.7071, f0 = gm / (2 pi sqrt(C1 C2)); preamplifier 100, 1 mHz, 1 MHz."]
with open(os.path.join(HERE, "params_ideal.txt"), "w") as out:
    out.write("".join(f"# {line}\n" for line in head) + "\n".join(lines) + "\n")
with open(os.path.join(HERE, "params_garbled.txt"), "w") as out:
    out.write("\n".join(line if not line.startswith("go_2") else "go_2 = 6.6e-9x" for line in lines) + "\n")
with open(os.path.join(HERE, "params_missing.txt"), "w") as out:
    out.write("\n".join(line for line in lines if not line.startswith("c12_3")) + "\n")
