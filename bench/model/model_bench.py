#!/usr/bin/env python3
"""The model bench: row model_fc (Cirtri architecture, Model; design review R5).

Run by signoff as the command bench `model` of signoff/cirtri.toml, once a corner, from the project's
root, with $SIGNOFF_HEADER (the corner's models, .temp, vdd, vt_lo, vt_hi) and $SIGNOFF_NETLIST (the
extracted bdota, the schematic preamp and bias) and $SIGNOFF_DIR (its folder). At the run's corner:

1. bench/model/channel.sp, the whole channel: the 10 kHz bisection gives vt10; the channel's .noise
   there; its .ac at vt_lo, vt10 and vt_hi, whose fc (3 dB below the 1 kHz gain) is the transistors'.
2. The blocks alone: bench/model/bdota.sp (one OTA's two-port, gate transconductance, triode current,
   transfer curve at three input common modes and its CMFB's curve at the same three vt), bench/model/mim.sp (one C1 unit, one C2 unit),
   bench/model/preamp.sp (the preamplifier with the load it has in the channel: the OTA's input
   capacitance from the bdota deck and the route's wire load).
3. The model's parameters (bench/model/extract.py) from those blocks and the design's counts only,
   never from the biquad's wiring, written to cirtri_params.txt in $SIGNOFF_DIR.
4. The model (model/cirtri.sv) in Icarus, mode fc of model/tb_cirtri.sv: its fc at the three vt.
5. Prints fc_err_pct, the worst |fc_model - fc_channel| / fc_channel in percent (the row's figure),
   and, under names starting with mb_, the per-vt figures, the parameters and the run's times.

Each deck is written whole here (the corner's header and cells first, the project files it includes
read in, less their own copies of the listed cells, as signoff does for a deck), run by ngspice on one
thread in $SIGNOFF_DIR, and its log checked. Any failure exits non-zero with the reason on stderr.
"""
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extract as ex  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELLS = ("bdota", "preamp", "bias")

# The design's counts (never read from cir/biquad.spice, so that a wiring slip there shows as model_fc):
# C1 is 11 MIM units a side and C2 21 (Cirtri architecture, Filter; the units are those of
# bench/model/mim.sp); the ADC's sampling capacitor is 2 pF a side (Cirtri specification); n1 and out
# each run 400 um, 40 fF a side by the wire-load rule of cir/README.md (0.1 fF/um).
DESIGN = {"n_c1": 11, "n_c2": 21, "c_adc": 2e-12, "cw_n1": 40e-15, "cw_out": 40e-15}

# lines of an ngspice log that void its results (a failed bs_fc is the bisection's, by design)
BAD_LINE = re.compile(r"(?im)^\s*(error|fatal)\b.*$|timestep too small|simulation\(s\) aborted|no such vector|"
                      r"is not a valid|undefined parameter|unable to open|cannot open|singular matrix|"
                      r"transient op finished|\bmeas\w*\b.*\bfailed\b|^\s*\w+\s*=\s*failed\s*$")
ALLOWED = re.compile(r"(?i)\bbs_fc\b")


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this as signoff's command bench `model`")
    return value


def cpu_seconds():
    """CPU time so far of this script and every simulator it has waited for."""
    t = os.times()
    return t.children_user + t.children_system + t.user + t.system


def inline(path, seen=(), cells=CELLS):
    """The lines of a project deck file with its .include'd project files read in, $ROOT made the
    project's root, and the listed cells' own definitions left out (the netlist holds them)."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, text)
    out, skip = [], None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        first = words[0].lower() if words else ""
        if skip:
            if first == ".ends":
                skip = None
            continue
        if first == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            skip = words[1]
            continue
        if first in (".include", ".inc"):
            name = words[1].strip("'\"")
            other = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            out += [f"* ---- {os.path.relpath(other, ROOT)} ----"] + inline(other, seen + (path,), cells)
            continue
        if first == ".end":
            continue
        out.append(line)
    return out


def run_deck(template, params, folder, header, netlist, name, cells=CELLS):
    """Write the deck NAME.sp in folder and run it; return its log's text."""
    lines = inline(os.path.join(ROOT, template), (), cells)
    title = lines[0]
    deck = [title, f'.include "{header}"', f'.include "{netlist}"']
    deck += [f".param {key}={value:.10g}" for key, value in params.items()]
    deck += lines[1:] + [".end"]
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as out:
        out.write("\n".join(deck) + "\n")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = open(log_path).read()
    bad = [m.group(0).strip() for m in BAD_LINE.finditer(text) if not ALLOWED.search(m.group(0))]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice {name}: exit {done.returncode}; {'; '.join(bad[:3]) or 'see the log'} "
                         f"({log_path})")
    if "Doing analysis at TEMP" not in text:
        raise BenchError(f"ngspice {name}: no analysis ran ({log_path})")
    return text


def main():
    start_wall = time.time()
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    corner = env("SIGNOFF_CORNER")
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    vt_lo, vt_hi = float(env("SIGNOFF_VT_LO")), float(env("SIGNOFF_VT_HI"))
    for name in (header, netlist):
        if not os.path.isfile(name):
            raise BenchError(f"{name} is missing")
    path = lambda name: os.path.join(folder, name)  # noqa: E731

    # 1. the channel
    log = run_deck("bench/model/channel.sp", {}, folder, header, netlist, "channel")
    vt10 = ex.read_values(log, ["model_vt10_v"], "channel.log")["model_vt10_v"]
    vts = [vt_lo, vt10, vt_hi]
    if not vt_lo < vt10 < vt_hi:
        raise BenchError(f"vt10 = {vt10:g} V is not inside the span {vt_lo:g}..{vt_hi:g} V")
    fc_channel = [ex.fc_from_ac(ex.read_table(path(f"ch_ac_{k}"), 3, 50), f"ch_ac_{k}") for k in (1, 2, 3)]
    noise_rows = ex.read_table(path("ch_noise"), 2, 20)

    # 2. the blocks alone
    vt_params = {f"mb_vt_{k}": vts[k - 1] for k in (1, 2, 3)}
    log_bd = run_deck("bench/model/bdota.sp", vt_params, folder, header, netlist, "bdota")
    names = ["bd_vcm"] + [f"bd_{q}_{k}" for q in ("ggate", "isink", "cmo0", "cmoa") for k in (1, 2, 3)]
    bd = ex.read_values(log_bd, names, "bdota.log")
    ports = [ex.two_port(ex.read_table(path(f"bd_yin_{k}"), 6, 40), ex.read_table(path(f"bd_yout_{k}"), 6, 40),
                         f"bd_yin_{k}, bd_yout_{k}") for k in (1, 2, 3)]
    log_mim = run_deck("bench/model/mim.sp", {}, folder, header, netlist, "mim")
    mim = ex.read_values(log_mim, ["mim_c1_f", "mim_c2_f"], "mim.log")
    run_deck("bench/model/preamp.sp", {"mb_cin": ports[1](1e4)["cin"]}, folder, header, netlist, "preamp")
    a0, fhp, flp = ex.preamp_from_ac(ex.read_table(path("pa_ac"), 3, 50), "pa_ac")

    # 3. the parameters
    sw, kf, worst = ex.fit_noise(noise_rows, "ch_noise")
    scalars = dict(DESIGN, vdd=vdd, vcm=bd["bd_vcm"], a0=a0, fhp=fhp, flp=flp, c1_unit=mim["mim_c1_f"],
                   c2_unit=mim["mim_c2_f"], sw=sw, kf=kf)
    points, hd3, fchar = [], [], []
    for k in (1, 2, 3):
        # the two-port at the model's own fc at this vt (the OTA's gm falls 0.6% from 1 to 10 kHz at
        # vt_lo, tt): the frequency comes from the blocks and the equations, not from the channel
        values, f = ex.at_own_fc(ports[k - 1], scalars, 1e4, f"two-port at vt_{k}")
        fchar.append(f)
        kb = values["gm"] / bd[f"bd_ggate_{k}"]                         # K = gm / (beta Vsd)
        v0 = bd[f"bd_isink_{k}"] / bd[f"bd_ggate_{k}"] + (1 + kb) * vts[k - 1] / 2  # I = beta (V0 - n Vsd/2) Vsd, n = 1 + K
        curve = ex.read_table(path(f"bd_curve_{k}"), 2, 25)
        c3, h3 = ex.harmonic_c3(curve, 0.25, f"bd_curve_{k}")
        theta = ex.theta_from_c3(c3, kb, v0, f"theta at vt_{k}")
        # the common-mode term (note model-thd-gap): the CMFB's square law and gm's slope in input CM
        kq = ex.cmfb_square(ex.read_table(path(f"bd_cmo_{k}"), 2, 25), bd[f"bd_cmo0_{k}"], bd[f"bd_cmoa_{k}"],
                            0.2, f"bd_cmo_{k}")
        kc = ex.cm_gain_slope(ex.read_table(path(f"bd_curve_p_{k}"), 2, 25),
                              ex.read_table(path(f"bd_curve_m_{k}"), 2, 25),
                              curve, 0.02, 0.25, f"bd_curve_p/m_{k}")
        hd3.append(h3)
        points.append(dict(values, vt=vts[k - 1], theta=theta, k=kb, v0=v0, kq=kq, kc=kc))
    params_path = path("cirtri_params.txt")
    ex.write_params(params_path, scalars, points, [
        f"Cirtri model parameters, corner {corner} ({vdd:g} V, {temp:g} C), made by the model bench",
        "(bench/model/model_bench.py) from block simulations: bdota extracted, preamp and bias schematic.",
        "The OTA's two-port at each vt is taken at the model's own fc there: "
        + ", ".join(f"{f:.1f} Hz" for f in fchar) + ".", "Names and units: model/README.md."])

    # 4. the model in Icarus
    vvp = path("tb_cirtri.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model/tb_cirtri.sv"),
                               os.path.join(ROOT, "model/cirtri.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", vvp, f"+cirtri_params={params_path}", "+mode=fc"], cwd=folder,
                         capture_output=True, text=True)
    with open(path("model_fc.log"), "w") as out:
        out.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"(?im)^(fatal|error)|\bFATAL\b", ran.stdout + ran.stderr):
        raise BenchError(f"vvp (mode fc): exit {ran.returncode}; see {path('model_fc.log')}")
    got = ex.read_values(ran.stdout, [f"model_fc_hz_{k}" for k in (1, 2, 3)] +
                         [f"model_fc_calc_hz_{k}" for k in (1, 2, 3)], "model_fc.log")

    # 5. the figures
    errs = [100 * (got[f"model_fc_hz_{k}"] / fc_channel[k - 1] - 1) for k in (1, 2, 3)]
    print(f"fc_err_pct = {max(abs(e) for e in errs):.4f}")
    for k in (1, 2, 3):
        print(f"mb_vt_{k}_v = {vts[k - 1]:.6g}")
        print(f"mb_fc_channel_{k}_hz = {fc_channel[k - 1]:.6g}")
        print(f"mb_fc_model_{k}_hz = {got[f'model_fc_hz_{k}']:.6g}")
        print(f"mb_fc_equations_{k}_hz = {got[f'model_fc_calc_hz_{k}']:.6g}")
        print(f"mb_fc_err_{k}_pct = {errs[k - 1]:.4f}")
        print(f"mb_ota_hd3_{k}_db = {20 * math.log10(max(hd3[k - 1], 1e-15)):.2f}")
        # what the common-mode term alone gives an OTA whose input net swings 0.25 V peak: kc kq A^2/4
        print(f"mb_ota_hd3_cm_{k}_db = {20 * math.log10(max(abs(points[k - 1]['kc'] * points[k - 1]['kq']) * 0.25 ** 2 / 4, 1e-15)):.2f}")
        print(f"mb_fchar_{k}_hz = {fchar[k - 1]:.6g}")
    # what each part of the OTA's two-port does to the model's fc at vt10 (design review R5)
    full = dict(scalars, **points[1])
    base = ex.fc_equations(full)
    for part, zero in (("cgm", ("cgm",)), ("go", ("go",)), ("pins", ("cin", "cout", "c12"))):
        shift = ex.fc_equations(dict(full, **{name: 0.0 for name in zero})) / base - 1
        print(f"mb_fc_without_{part}_pct = {100 * shift:.3f}")
    print(f"mb_mim_ff_um2 = {mim['mim_c1_f'] / (30 + 0.15) ** 2 * 1e15:.4f}")
    vn = ex.integrate_density(noise_rows)
    vn_fit = ex.integrate_density([(f, math.sqrt(sw + kf / f)) for f, _ in noise_rows])
    print(f"mb_noise_channel_uvrms = {vn * 1e6:.4f}")
    print(f"mb_noise_fit_uvrms = {vn_fit * 1e6:.4f}")
    print(f"mb_noise_fit_worst_pct = {100 * worst:.2f}")
    for name, value in ex.read_params(params_path).items():
        print(f"mb_p_{name} = {value:.6g}")
    print(f"mb_cpu_s = {cpu_seconds():.1f}")
    print(f"mb_wall_s = {time.time() - start_wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ex.ExtractError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
