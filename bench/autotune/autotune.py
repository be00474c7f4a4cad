#!/usr/bin/env python3
"""autotune: the loop locked with its logic, then the channel's cutoff at the locked code"""
import bisect
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
import model_bench as mb  # noqa: E402  (inline and run_deck write a deck whole, as signoff does)

CELLS = ("bdota", "preamp", "bias", "tune_sc", "tune_cmp", "tune_dac")
# Shorter waits and integrations than tunectl's defaults keep the run inside its CPU budget (design
# review W4); the lock time at the defaults comes from Icarus alone.
INTERVAL = 48
TIMING = {"NH": 4, "T_DAC": 4}
FILTER_OTAS = 4
STROBE_FROM, STROBE_SPAN, STROBE_STEP = 0.0, 15e-9, 0.1e-9    # fine steps over each decision
CW_VTR = 100e-15              # the vtr route (cir/cirtri_auto.spice)
SC = "xtl.xsc."
BODIES = ("xtl.xrep.bp", "xtl.xrep.bn")


class Fail(Exception):
    pass


def say(text):
    print(f"autotune: {text}", flush=True)


def compile_rtl(folder, files, params, out):
    cmd = ["iverilog", "-g2012", "-o", os.path.join(folder, out)]
    cmd += [f"-P{top}.{key}={value}" for top, key, value in params]
    cmd += [os.path.join(ROOT, f) for f in files]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0:
        raise Fail(f"iverilog ({out}): {done.stderr.strip()[:400]}")


def schedule(folder, tclk, trst, timing, name):
    """times of locked and of each wake from Icarus alone (the sequence does not depend on dec)"""
    compile_rtl(folder, ["bench/autotune/schedule.sv", "rtl/tunectl_cosim.sv", "rtl/tunectl.sv"],
                [("schedule", "INTERVAL", INTERVAL), ("schedule", "TCLK_NS", tclk * 1e9),
                 ("schedule", "TRST_NS", trst * 1e9)] +
                [("schedule", key, value) for key, value in timing.items()], f"{name}.vvp")
    ran = subprocess.run(["vvp", "-n", os.path.join(folder, f"{name}.vvp")], cwd=folder,
                         capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise Fail(f"vvp schedule: exit {ran.returncode}")
    lock = re.findall(r"(?m)^sched locked ([0-9.]+)$", ran.stdout)
    wakes = [float(t) * 1e-9 for t in re.findall(r"(?m)^sched wake ([0-9.]+)$", ran.stdout)]
    sleeps = [float(t) * 1e-9 for t in re.findall(r"(?m)^sched sleep ([0-9.]+)$", ran.stdout)]
    strobes = [float(t) * 1e-9 for t in re.findall(r"(?m)^sched strobe ([0-9.]+)$", ran.stdout)]
    if len(lock) != 1 or len(wakes) < 2 or len(sleeps) < 2 or len(strobes) < 18:
        raise Fail("schedule: no lock, or fewer than two wakes and sleeps or 18 strobes in schedule.log")
    return float(lock[0]) * 1e-9, wakes, sleeps, strobes


def read_wave(path):
    with open(path) as f:
        names = f.readline().split()
        cols = [[] for _ in names]
        for line in f:
            words = line.split()
            if len(words) == len(names):
                for c, w in zip(cols, words):
                    c.append(float(w))
    if not cols or len(cols[0]) < 100:
        raise Fail(f"{path}: no waveform")
    return dict(zip(names, cols))


def column(wave, name):
    for key in (f"v({name})", name):
        if key in wave:
            return wave[key]
    raise Fail(f"auto_wave.txt has no column for {name}")


def crossings(t, v, level, rising=True):
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * (-a / (b - a) if b != a else 0))
    return out


def at(t, v, x):
    hi = min(max(bisect.bisect_right(t, x), 1), len(t) - 1)
    lo = hi - 1
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def mean(t, v, a, b):
    total, span = 0.0, 0.0
    for k in range(1, len(t)):
        x0, x1 = max(t[k - 1], a), min(t[k], b)
        if x1 > x0:
            total += 0.5 * (v[k - 1] + v[k]) * (x1 - x0)
            span += x1 - x0
    if span <= 0:
        raise Fail(f"no points between {a:g} and {b:g} s")
    return total / span


def fill(template, values, out):
    text = open(os.path.join(HERE, template)).read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    if "@" in re.sub(r"(?m)^\*.*$", "", text):
        raise Fail(f"{template}: a field is left unfilled")
    with open(out, "w") as f:
        f.write(text)


def main():
    start = time.time()
    if len(sys.argv) != 2:
        raise Fail("usage: autotune.py FCLK_HZ")
    fclk = float(sys.argv[1])
    header, netlist, folder = mb.env("SIGNOFF_HEADER"), mb.env("SIGNOFF_NETLIST"), mb.env("SIGNOFF_DIR")
    vdd = float(mb.env("SIGNOFF_VDD"))
    tclk = 1 / fclk
    trst = 2.25 * tclk
    path = lambda name: os.path.join(folder, name)  # noqa: E731

    # load on vtr: the filter OTAs' vtune inputs as their extraction gives them
    say("vtune load of one filter OTA (.ac)")
    log = mb.run_deck("bench/autotune/vtload.sp", {}, folder, header, netlist, "vtload", CELLS)
    found = re.search(r"(?m)^vt_c_pf\s*=\s*(\S+)", log)
    if not found:
        raise Fail("vtload.log: no vt_c_pf")
    c_ota = float(found.group(1)) * 1e-12
    c_vtr = FILTER_OTAS * c_ota + CW_VTR

    # logic and its schedule
    say("tunectl compiled; its schedule from Icarus")
    compile_rtl(folder, ["rtl/tunectl_cosim.sv", "rtl/tunectl.sv"], [("tunectl_cosim", "INTERVAL", INTERVAL)] +
                [("tunectl_cosim", key, value) for key, value in TIMING.items()], "tunectl.vvp")
    t_sched, wakes_sched, sleeps_sched, strobes_sched = schedule(folder, tclk, trst, TIMING, "schedule")
    t_default = schedule(folder, tclk, trst, {}, "schedule_defaults")[0]
    t_end = t_sched + 3 * tclk

    # lock transient
    say(f"lock transient to {t_end * 1e6:.0f} us")
    save = ["clk", "locked", "clamped", "rep_en", "cmp_clk", "sc_clk", "chop", "dvinv", "vdd",
            "xtl.rep_on", "xtl.intp", "xtl.intn", "vtr", SC + "rp", SC + "rn", SC + "csp", SC + "csn",
            SC + "ph1", SC + "ph2"] + list(BODIES) + [f"b{k}" for k in range(9)]
    # The latch regenerates with a time constant of about 0.2 ns and is integrated unstably at longer
    # steps (doc/notes/tune-cmp-time-step.md): a PWL source with a corner every STROBE_STEP over each
    # decision keeps the step short there and nowhere else.
    corners = []
    for s in (x for x in strobes_sched if x < t_end):
        corners += [s + STROBE_FROM + k * STROBE_STEP for k in range(int(STROBE_SPAN / STROBE_STEP) + 1)]
    points = [f"{x:.12g} {(k % 2) * 1e-6:g}" for k, x in enumerate(corners)]
    pwl = "\n+ ".join(" ".join(points[k:k + 8]) for k in range(0, len(points), 8))
    fill("lock.sp", {"TCLK": f"{tclk:.6g}", "TRST": f"{trst:.6g}", "CVT": f"{c_vtr:.4g}", "STROBES": pwl,
                     "SAVE": " ".join(save), "TSTEP": f"{tclk / 50:.4g}", "TSTOP": f"{t_end:.6g}",
                     "TMAX": f"{tclk / 4:.4g}"}, path("lock_filled.sp"))
    cpu_before = mb.cpu_seconds()
    mb.run_deck(path("lock_filled.sp"), {}, folder, header, netlist, "lock", CELLS)
    cpu_lock = mb.cpu_seconds() - cpu_before
    wave = read_wave(path("auto_wave.txt"))
    t = wave["time"]
    col = lambda name: column(wave, name)  # noqa: E731

    # lock time and code
    locked = crossings(t, col("locked"), vdd / 2)
    if not locked:
        raise Fail("tunectl did not lock within the run (no rising edge of locked)")
    t_lock = locked[0]
    if abs(t_lock - t_sched) > 0.6 * tclk:
        raise Fail(f"locked rose at {t_lock:g} s, the schedule says {t_sched:g} s")
    wakes = crossings(t, col("rep_en"), vdd / 2)
    if not wakes or abs(wakes[0] - wakes_sched[0]) > 0.6 * tclk:
        raise Fail(f"rep_en rose at {wakes[:1]}, the schedule says {wakes_sched[:1]}")

    def code_at(x):
        return sum((1 << k) for k in range(9) if at(t, col(f"b{k}"), x) > vdd / 2)
    code = code_at(t_lock + 0.25 * tclk)
    clamped = at(t, col("clamped"), t_lock + 0.25 * tclk) > vdd / 2

    # integrator at every strobe (W2)
    strobes = crossings(t, col("cmp_clk"), vdd / 2)
    vint = [at(t, col("xtl.intp"), s - 2e-9) - at(t, col("xtl.intn"), s - 2e-9) for s in strobes]
    pol = [at(t, col("dvinv"), s) > vdd / 2 for s in strobes]
    with open(path("strobes.txt"), "w") as f:
        f.write("time_us dvinv code int_mv\n")
        for s, p, v in zip(strobes, pol, vint):
            f.write(f"{s * 1e6:.3f} {int(p)} {code_at(s)} {v * 1e3:.4f}\n")
    say("integrator at each strobe (us, dvinv, code, mV): " +
        "; ".join(f"{s * 1e6:.1f} {int(p)} {code_at(s)} {v * 1e3:.2f}" for s, p, v in zip(strobes, pol, vint)))
    if len(strobes) != 18:
        raise Fail(f"{len(strobes)} strobes in the run, 18 for the approximation expected")
    last = vint[-2:]

    # mean dv at the replica against Cs's charge per period (W3), over the last integration
    rises = [s for s in crossings(t, col("sc_clk"), vdd / 2) if s < strobes[-1]]
    ends1 = crossings(t, col(SC + "ph1"), vdd / 2, rising=False)
    ends2 = crossings(t, col(SC + "ph2"), vdd / 2, rising=False)
    dv_rep = [a - b for a, b in zip(col(SC + "rp"), col(SC + "rn"))]
    dv_cs = [a - b for a, b in zip(col(SC + "csp"), col(SC + "csn"))]
    p0, p1 = rises[-6], rises[-1]
    dv_mean = mean(t, dv_rep, p0, p1)
    charge = []
    for e1 in [e for e in ends1 if p0 < e < p1]:
        e2 = min((e for e in ends2 if e > e1), default=None)
        if e2 is None:
            raise Fail("no phase 2 after a phase 1 in the last integration")
        charge.append(at(t, dv_cs, e1 - 1e-9) - at(t, dv_cs, e2 - 1e-9))
    if len(charge) < 4:
        raise Fail("fewer than four SC periods in the last integration")
    dv_q = sum(charge) / len(charge)

    # replica bodies (W5)
    vd = col("vdd")
    vsb = max(vd[k] - col(b)[k] for b in BODIES for k in range(len(t)) if t[k] > trst)

    # cutoff at the locked code, the DAC as transistors
    codes = [c for c in (code - 1, code, code + 1) if 0 <= c <= 511]
    say(f"channel .ac at codes {codes}")
    fill("ac.sp", {"CODES": " ".join(str(c) for c in codes)}, path("ac_filled.sp"))
    log = mb.run_deck(path("ac_filled.sp"), {}, folder, header, netlist, "ac", CELLS)
    fcs, vts = {}, {}
    for k, c in enumerate(codes):
        m = re.search(rf"(?m)^point {k}: fc_hz (\S+) gain_db (\S+)$", log)
        v = re.search(rf"(?m)^point {k}: code \S+ vt_v (\S+) out_cm_err_v (\S+)$", log)
        if not m or not v:
            raise Fail(f"ac.log: no figures for code {c}")
        fcs[c], vts[c] = float(m.group(1)), float(v.group(1))
        if fcs[c] <= 0:
            raise Fail(f"ac.log: no -3 dB point at code {c}")
    fc = fcs[code]
    target = fclk / 100
    steps = [abs(fcs[c] / fc - 1) * 100 for c in codes if c != code]

    print(f"code = {code}")
    print(f"clamped = {int(clamped)}")
    print(f"vt_code_v = {vts[code]:.5g}")
    print(f"fc_khz = {fc / 1e3:.5g}")
    print(f"fc_err_pct = {abs(fc / target - 1) * 100:.4g}")
    print(f"fc_err_signed_pct = {(fc / target - 1) * 100:.4g}")
    print(f"step_pct = {max(steps):.4g}")
    print(f"lock_ms = {(t_lock - trst) * 1e3:.5g}")
    print(f"lock_defaults_ms = {(t_default - trst) * 1e3:.5g}")
    print(f"int_last_p0_mv = {last[0] * 1e3:.4g}")
    print(f"int_last_p1_mv = {last[1] * 1e3:.4g}")
    print(f"int_min_mv = {min(abs(v) for v in vint) * 1e3:.4g}")
    print(f"dv_mean_mv = {dv_mean * 1e3:.5g}")
    print(f"dv_cs_mv = {dv_q * 1e3:.5g}")
    print(f"dv_err_pct = {abs(dv_mean / dv_q - 1) * 100:.4g}")
    print(f"vsb_rep_v = {vsb:.4g}")
    print(f"vtr_c_pf = {c_vtr * 1e12:.4g}")
    print(f"cpu_lock_s = {cpu_lock:.1f}")
    print(f"cpu_s = {mb.cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (Fail, mb.BenchError) as error:
        print(f"autotune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
