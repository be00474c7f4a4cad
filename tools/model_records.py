#!/usr/bin/env python3
"""Records of the channel's model too long for CI (Cirtri architecture, Model), written to committed
files whatever they show:

  doc/records/model_thd.md    THD of the model against output amplitude (0.1 to 0.8 Vpp, 1 kHz) and
                              against frequency (0.5 Vpp, 100 Hz to 5 kHz), at the 10 kHz setting;
  doc/records/model_noise.md  a long noise record of the model (Welch, Hann, 0.4 s segments) referred
                              to the input by the model's own |H|, against the channel's .noise density
                              from the same model bench run and against the fit sw + kf/f.

    python3 tools/model_records.py RUN_FOLDER [thd|noise|all] [NOISE_SEGMENTS]

RUN_FOLDER is a model bench run's folder, which holds the parameter file cirtri_params.txt and the
channel's .noise table ch_noise, e.g. build/signoff/cirtri.sim.model/spec/model/tt after
`signoff sim signoff/cirtri.toml model --corner tt --samples 0` (make model-records).
"""
import math
import os
import re
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
import extract as ex  # noqa: E402

RECORDS = os.path.join(ROOT, "doc", "records")


def run_tb(vvp, params, mode, extra=()):
    start = time.time()
    done = subprocess.run(["vvp", "-n", vvp, f"+cirtri_params={params}", f"+mode={mode}", *extra],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"model_records: vvp +mode={mode} failed:\n{done.stdout}{done.stderr}")
    return done.stdout, time.time() - start


def header_of(params):
    with open(params) as stream:
        return [line[2:].rstrip() for line in stream if line.startswith("# ")]


def commit_of():
    done = subprocess.run(["git", "-C", ROOT, "log", "-1", "--format=%h %s"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" (with uncommitted changes)" if dirty else "")


# The transistors' THD at 1 kHz, tt, by output level (Vpp): the thd (0.5) and thd08 (0.8) benches, extracted
# bdota, the whole make test run that the README's table names.
TRANSISTOR_THD_TT = {0.5: -47.4, 0.8: -32.7}


def thd_record(vvp, run, params, command):
    out, seconds = run_tb(vvp, params, "thd")
    rows = re.findall(r"(?m)^thd_(amp|freq) f_hz = (\S+) out_vpp = (\S+) thd_db = (\S+) hd3_db = (\S+)$", out)
    if len(rows) != 15:
        raise SystemExit(f"model_records: the thd mode printed {len(rows)} rows, not 15:\n{out}")
    p = ex.read_params(params)
    at_05 = [r for r in rows if r[0] == "amp" and abs(float(r[2]) - 0.5) < 0.005]
    at_08 = [r for r in rows if r[0] == "amp" and abs(float(r[2]) - 0.8) < 0.008]
    lines = ["# The model's THD: against output amplitude and against frequency", "",
             f"Made by `{command}` on commit {commit_of()}, in {seconds:.0f} s of Icarus. "
             f"Parameters: {os.path.relpath(params, ROOT)}, whose header reads:", ""]
    lines += [f"> {line}" for line in header_of(params)] + [""]
    lines += [f"vt = vt_2 = {p['vt_2']:g} V (the 10 kHz setting of that run). THD from harmonics 2 to 9 of the "
              "differential output over five whole periods after 4 ms (model/tb_cirtri.sv, mode thd); the input "
              "amplitude is corrected until the output's fundamental lies within 0.2% of each level, and out_vpp is "
              "what came out.", ""]
    lines += ["| f (Hz) | out (Vpp) | THD (dB) | HD3 (dB) |", "|---|---|---|---|"]
    lines += [f"| {float(f):.0f} | {float(v):.4f} | {float(t):.2f} | {float(h):.2f} |" for kind, f, v, t, h in rows
              if kind == "amp"]
    lines += ["", "Against frequency, 0.5 Vpp out:", "", "| f (Hz) | out (Vpp) | THD (dB) | HD3 (dB) |",
              "|---|---|---|---|"]
    lines += [f"| {float(f):.1f} | {float(v):.4f} | {float(t):.2f} | {float(h):.2f} |" for kind, f, v, t, h in rows
              if kind == "freq"]
    verdict, apart = [], []
    for rows_at, level in ((at_05, 0.5), (at_08, 0.8)):
        if rows_at:
            apart.append(f"at {level} Vpp the model's {float(rows_at[0][3]):.1f} dB lies "
                         f"{TRANSISTOR_THD_TT[level] - float(rows_at[0][3]):.1f} dB under the transistors' "
                         f"{TRANSISTOR_THD_TT[level]} dB")
    if at_05:
        verdict.append(f"at 0.5 Vpp, 1 kHz: {float(at_05[0][3]):.2f} dB against the specification's -40 dB "
                       f"({'met' if float(at_05[0][3]) <= -40 else 'not met'} by the model)")
    if at_08:
        verdict.append(f"at 0.8 Vpp: {float(at_08[0][3]):.2f} dB against the stretch goal's -45 dB "
                       f"({'met' if float(at_08[0][3]) <= -45 else 'not met'} by the model)")
    lines += ["", "Result: " + "; ".join(verdict) + ".", "",
              "Against the transistors (thd and thd08 benches, tt, README's table): " + "; ".join(apart) + ". "
              "The model's THD is not the channel's: at 0.5 Vpp it stands for the biquad alone (note model-thd-gap).", "",
              "What the model holds of distortion: each OTA's cubic term, fitted to that OTA's own DC transfer curve "
              "(inputs swept, outputs held at vcm) at 0.25 V peak, and the common-mode term (note model-thd-gap): "
              "the output common mode kq y^2 that each OTA's CMFB leaves on a net swinging y, and gm's slope kc in "
              "the input common mode of the OTAs that net drives, both from the OTA alone at DC. The common-mode "
              "loops are taken as fast (quasi-static), which the biquad's 2 kHz common mode bears out at 1 kHz "
              "but nothing shows above. Not held: the preamplifier's own distortion and its output common mode, "
              "the level shifters' body window at 0.8 Vpp (Cirtri architecture, Levels), the jump of the OTA's "
              "CMFB beyond 0.2 V of differential output at vt_hi. The model's figures are not the channel's: "
              "the transistors' THD comes from the thd and thd08 benches, and model/README.md gives how far "
              "apart the two are.", ""]
    return "\n".join(lines)


def noise_record(vvp, run, params, command, segments):
    out, seconds = run_tb(vvp, params, "noise", [f"+noise_segments={segments}"])
    rows = [tuple(map(float, r)) for r in
            re.findall(r"(?m)^noise_bin f_hz = (\S+) out_v2hz = (\S+) in_v2hz = (\S+) fit_v2hz = (\S+)$", out)]
    if len(rows) != 30:
        raise SystemExit(f"model_records: the noise mode printed {len(rows)} bins, not 30:\n{out}")
    table = ex.read_table(os.path.join(run, "ch_noise"), 2, 20)
    logs = [(math.log(f), math.log(d * d)) for f, d in table]

    def spice_density(f):
        x = math.log(f)
        for (x0, y0), (x1, y1) in zip(logs, logs[1:]):
            if x0 <= x <= x1:
                return math.exp(y0 + (y1 - y0) * (x - x0) / (x1 - x0))
        raise SystemExit(f"model_records: {f:g} Hz lies outside the .noise table")

    p = ex.read_params(params)
    lines = ["# The model's input-referred noise: a long record against the channel's .noise", "",
             f"Made by `{command}` on commit {commit_of()}, in {seconds:.0f} s of Icarus. "
             f"Parameters: {os.path.relpath(params, ROOT)}, whose header reads:", ""]
    lines += [f"> {line}" for line in header_of(params)] + [""]
    lines += [f"The .noise density: {os.path.relpath(os.path.join(run, 'ch_noise'), ROOT)} (the same run's channel "
              f"deck, at vt10 = {p['vt_2']:g} V). Model: noise on, input at zero, vt = vt_2, {segments} segments of "
              f"0.4 s ({segments * 0.4:g} s, seed 1), Hann window, on block means of 10 steps (their response "
              "divided out), each frequency the mean of its bin and its two neighbours (2.5 Hz apart), the "
              "output's periodogram divided by the model's own |H|^2 "
              "(model/tb_cirtri.sv, mode noise). The fit is the model's target, "
              f"sw + kf/f with sw = {p['sw']:.4g} V^2/Hz, kf = {p['kf']:.4g} V^2.", ""]
    lines += ["| f (Hz) | model (nV/rtHz) | .noise (nV/rtHz) | fit (nV/rtHz) | model/.noise (power) | within 30% |",
              "|---|---|---|---|---|---|"]
    worst = 0.0
    outside = []
    for k in range(0, 30, 3):
        f = rows[k + 1][0]
        model = sum(r[2] for r in rows[k:k + 3]) / 3
        fit = sum(r[3] for r in rows[k:k + 3]) / 3
        spice = sum(spice_density(r[0]) for r in rows[k:k + 3]) / 3
        ratio = model / spice
        worst = max(worst, abs(ratio - 1))
        if abs(ratio - 1) > 0.3:
            outside.append(f"{f:g} Hz")
        lines.append(f"| {f:g} | {math.sqrt(model) * 1e9:.1f} | {math.sqrt(spice) * 1e9:.1f} | "
                     f"{math.sqrt(fit) * 1e9:.1f} | {ratio:.3f} | {'yes' if abs(ratio - 1) <= 0.3 else 'no'} |")
    lines += ["", f"Result: worst power ratio off by {100 * worst:.0f}%; "
              + (f"outside 30% at {', '.join(outside)}." if outside else "every point within 30%."),
              "", "The statistics: three bins of each of the segments, about "
              f"{100 / math.sqrt(3 * segments):.0f}% of spread (one sigma) on each power figure; the fit itself "
              "departs from the .noise density by up to the model bench's mb_noise_fit_worst_pct.", ""]
    return "\n".join(lines)


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    run = os.path.abspath(sys.argv[1])
    what = sys.argv[2] if len(sys.argv) > 2 else "all"
    segments = int(sys.argv[3]) if len(sys.argv) > 3 else 60
    params = os.path.join(run, "cirtri_params.txt")
    ex.read_params(params)  # refuses a missing or garbled file
    os.makedirs(RECORDS, exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        vvp = os.path.join(tmp, "tb_cirtri.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "tb_cirtri.sv"),
                        os.path.join(ROOT, "model", "cirtri.sv")], check=True)
        command = f"python3 tools/model_records.py {os.path.relpath(run, ROOT)}"
        if what in ("thd", "all"):
            with open(os.path.join(RECORDS, "model_thd.md"), "w") as out:
                out.write(thd_record(vvp, run, params, command + " thd"))
        if what in ("noise", "all"):
            with open(os.path.join(RECORDS, "model_noise.md"), "w") as out:
                out.write(noise_record(vvp, run, params, command + f" noise {segments}", segments))


if __name__ == "__main__":
    main()
