#!/usr/bin/env python3
"""Draws the channel's main curves from a whole `signoff run signoff/cirtri.toml` (make test):
the -3 dB frequency against vt = vdd - vtune at each corner (the tune bench's points), the
input-referred noise shares of each block at each corner (the noise bench's post script), the
response at each of the tune bench's vt points at typical (its tune_response.txt), the input-referred
noise density at each corner (the noise bench's noise_density.txt) and the output's harmonics in the
THD run at each corner (the thd bench's "spectrum:" lines).
Writes doc/plots/tune.png, noise.png, response.png, noise_density.png and thd_spectrum.png
(generated files: rerun after make test).
Usage: python3 tools/plots.py [RUN_DIR]   (default build/signoff/cirtri)
Needs matplotlib (pip install matplotlib); CI does not run it."""
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/cirtri"
OUT = ROOT / "doc/plots"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
POINT = re.compile(r"^point vt = (\S+) V: fc = (\S+) Hz")
FIG = re.compile(r"^(vn_\w+_uvrms) = (\S+)$")
HARM = re.compile(r"^spectrum: harmonic (\d+) of the output at (\S+) dBc")


def read(path, pattern):
    if not path.exists():
        raise SystemExit(f"plots: no {path}; run `make test` first")
    found = [m.groups() for m in map(pattern.match, path.read_text().splitlines()) if m]
    if not found:
        raise SystemExit(f"plots: nothing to read in {path}")
    return found


def finish(fig, ax, title, name, **grid):
    """Title, grid, legend, and the PNG in doc/plots."""
    ax.set_title(title, fontsize=10)
    ax.grid(True, lw=0.3, **grid)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / name)


def table(path):
    """Rows of numbers of a wrdata file; blocks restart where the first column falls."""
    if not path.exists():
        raise SystemExit(f"plots: no {path}; run `make test` first")
    blocks, last = [], None
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        x, y = (float(v) for v in line.split()[:2])
        if last is None or x < last:
            blocks.append([])
        blocks[-1].append((x, y))
        last = x
    if not blocks:
        raise SystemExit(f"plots: nothing to read in {path}")
    return blocks


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for c in CORNERS:
        pts = [(float(v), float(f) / 1e3) for v, f in read(RUN / "spec/tune" / c / "run.log", POINT)]
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", ms=3, label=c)
    ax.axhspan(5, 10, color="0.9", zorder=0, label="5 to 10 kHz")
    ax.set_xlabel("vt = vdd - vtune (V)")
    ax.set_ylabel("-3 dB frequency (kHz)")
    finish(fig, ax, "Cirtri: cutoff over the Vtune span (tune bench)", "tune.png")

    keys = [("vn_preamp_ota_uvrms", "preamp OTA"), ("vn_biquad_uvrms", "biquad"),
            ("vn_electrodes_uvrms", "electrodes")]
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    width = 0.25
    shares = {c: dict(read(RUN / "spec/noise" / c / "post.log", FIG)) for c in CORNERS}
    for i, (k, label) in enumerate(keys):
        vals = [float(shares[c][k]) for c in CORNERS]
        ax.bar([j + (i - 1) * width for j in range(len(CORNERS))], vals, width, label=label)
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_ylabel("uVrms, 10 Hz to 10 kHz, input-referred")
    finish(fig, ax, "Cirtri: noise shares at the 10 kHz setting (noise bench)", "noise.png", axis="y")

    pts = read(RUN / "spec/tune/tt/run.log", POINT)
    curves = table(RUN / "spec/tune/tt/tune_response.txt")
    if len(curves) != len(pts):
        raise SystemExit(f"plots: {len(curves)} responses for {len(pts)} tune points at tt")
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for (vt, _), cur in zip(pts, curves):
        ax.semilogx([p[0] for p in cur], [p[1] for p in cur], lw=1, label=f"vt = {float(vt):.3f} V")
    ax.set_ylim(0, 45)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    finish(fig, ax, "Cirtri: response over the Vtune span, tt (tune bench)", "response.png", which="both")

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for c in CORNERS:
        cur = table(RUN / "spec/noise" / c / "noise_density.txt")[0]
        ax.loglog([p[0] for p in cur], [p[1] * 1e9 for p in cur], lw=1, label=c)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    finish(fig, ax, "Cirtri: input noise density, 10 kHz setting (noise bench)", "noise_density.png", which="both")

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    width = 0.16
    for i, c in enumerate(CORNERS):
        harm = [(int(k), float(v)) for k, v in read(RUN / "spec/thd" / c / "run.log", HARM)]
        ax.bar([k + (i - 2) * width for k, _ in harm], [v + 160 for _, v in harm], width, bottom=-160, label=c)
    ax.set_xlabel("harmonic of 1 kHz")
    ax.set_ylabel("dBc")
    ax.set_ylim(-160, 0)
    finish(fig, ax, "Cirtri: output harmonics, 0.5 Vpp at 1 kHz (thd bench)", "thd_spectrum.png", axis="y")


if __name__ == "__main__":
    main()
