#!/usr/bin/env python3
"""Writes the channel's table of results from a whole `signoff run` of each configuration.

Reads build/signoff/cirtri/report.json (each row's status) and every run.log under
build/signoff/cirtri/spec/ (the figures each bench printed as "name = value"), and
build/signoff/bdota/report.json (the drawn OTA's own run), and replaces the part of README.md between
the results markers. Every figure names its bench, corner, configuration and netlist.
Usage: python3 tools/results.py [--check]   (--check prints the table and writes nothing)
"""
import hashlib
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/cirtri"
CONFIG = "signoff/cirtri.toml"
OTA_RUN = ROOT / "build/signoff/bdota"
# what each channel bench simulates (signoff/cirtri.toml: bdota's layout key, parasitics "c")
CHANNEL = "extracted bdota x4, schematic preamp, bias"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures(bench, where):
    """The figures of one run of the channel: {name: value}."""
    return figures_of(RUN, bench, where)


def figures_of(run, bench, where):
    """The figures of one run: {name: value}; a missing log is an error, not a blank. A deck's run
    writes run.log; a command bench's (the model bench) writes command.log."""
    log = run / "spec" / bench / where / "run.log"
    if not log.exists():
        log = run / "spec" / bench / where / "command.log"
    if not log.exists():
        raise SystemExit(f"results: no log {log.relative_to(ROOT)}; run `make test` first")
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIG.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def figure(bench, where, name):
    """One figure of one run of the channel; one the bench did not print is an error."""
    vals = figures(bench, where)
    if name not in vals:
        raise SystemExit(f"results: {bench} at {where} printed no {name}")
    return vals[name]


def sample_figures(bench):
    """The figures of every fixed-seed mismatch sample of one channel bench; none is an error."""
    samples = sorted((RUN / "spec" / bench).glob("tt_sample_*"))
    if not samples:
        raise SystemExit(f"results: no {bench} samples under the run")
    return [figures(bench, s.name) for s in samples]


def fmt(v, nd=3):
    return f"{v:.{nd}g}" if abs(v) < 1e4 else f"{v:.0f}"


# The per-corner figures of the channel's whole run, shared by this table and the datasheet's
# (tools/datasheet.py): (label, bench, figure, unit, row or None for a recorded figure, corners,
# significant digits, what was simulated).
MODEL = "model/cirtri.sv against " + CHANNEL
SC = "schematic tune_sc, extracted replica bdota"
AUTO = "tunectl in d_cosim, schematic tune cells, extracted replica bdota; .ac on the channel at the code"
LOGIC = "rtl/tunectl.sv in Icarus"
FLOW = "tunectl routed on sky130hd (flow's figures; corners are Liberty corners)"
PER_CORNER = [
    ("Midband gain at 1 kHz, fc at 10 kHz", "gain", "gain_db", "dB", "gain", CORNERS, 4, CHANNEL),
    ("Input-referred noise 10 Hz-10 kHz, electrodes included", "noise", "vn_uvrms", "uVrms", "noise", CORNERS, 3, CHANNEL),
    ("Input-referred noise at typical (stretch)", "noise", "vn_uvrms", "uVrms", "noise_stretch", ["tt"], 3, CHANNEL),
    ("Lowest fc in the span (vt_lo)", "tune", "fc_min_khz", "kHz", "tune_low", CORNERS, 3, CHANNEL),
    ("Highest fc in the span (vt_hi)", "tune", "fc_max_khz", "kHz", "tune_high", CORNERS, 3, CHANNEL),
    ("THD, 0.5 Vpp out, 1 kHz", "thd", "thd_db", "dB", "thd", CORNERS, 3, CHANNEL),
    ("THD of the preamplifier alone, same run", "thd", "thd_pre_db", "dB", None, CORNERS, 3, CHANNEL),
    ("Largest Vsb of a body-driven device", "thd", "vsb_max_v", "V", "vsb", CORNERS, 3, CHANNEL),
    ("Output of the THD run (0.5 Vpp within 1%)", "thd", "out_vpp", "Vpp", None, CORNERS, 3, CHANNEL),
    ("THD, 0.8 Vpp out, 1 kHz (stretch)", "thd08", "thd_db", "dB", "thd_stretch", ["tt"], 3, CHANNEL),
    ("Output of the stretch THD run (0.8 Vpp within 1%)", "thd08", "out_vpp", "Vpp", None, ["tt"], 3, CHANNEL),
    ("Supply power (worst over the span)", "power", "power_uw", "uW", "power", ["tt"], 3, CHANNEL),
] + [(label + ", worst of vt_lo, 10 kHz, vt_hi", "stab", name + "_deg", "deg", name, CORNERS, 3, CHANNEL)
     for name, label in [("pm_preamp", "Phase margin, preamplifier loop"),
                         ("pm_preamp_cm", "Phase margin, preamplifier CMFB"),
                         ("pm_reg", "Phase margin, regulation loops (worst)"),
                         ("pm_ota_cm", "Phase margin, biquad CM loops (worst)"),
                         ("pm_bias", "Phase margin, bias block's vcm loop")]] + [
    ("Start-up from a 10 us supply ramp", "startup", "settle_ms", "ms", "startup", CORNERS, 3, CHANNEL),
    ("1 kHz gain after start-up (summing nodes where start-up leaves them)", "startup", "gain_startup_db", "dB", None, CORNERS, 4, CHANNEL),
    ("Summing nodes' common mode after start-up, from the operating point", "startup", "sum_cm_mv", "mV", None, CORNERS, 3, CHANNEL),
    ("Recovery from a 20 mV, 10 ms electrode pulse (project row)", "overload", "recover_ms", "ms", "overload", CORNERS, 3, CHANNEL),
    ("Slow excursion of the output after the overload pulse", "overload", "out_slow_mv", "mV", None, CORNERS, 3, CHANNEL),
    ("Largest Vsb during the overload pulse and its recovery", "overload", "vsb_max_v", "V", None, CORNERS, 3, CHANNEL),
    ("Model's cutoff against the transistors' (worst of three vt)", "model", "fc_err_pct", "%", "model_fc", CORNERS, 3, MODEL),
    ("vcm (the output common mode, for the ADC)", "gain", "vcm_v", "V", None, CORNERS, 3, CHANNEL),
    ("High-pass corner", "gain", "hp_hz", "Hz", None, CORNERS, 3, CHANNEL),
    ("DAC monotonic over its 511 steps (1 = yes; project row)", "tune_dac", "dac_monotonic", "", "dac_monotonic", CORNERS, 3, "schematic tune_dac"),
    ("Comparator: smallest input decided right in both polarities (project row)", "tune_cmp", "cmp_min_mv", "mV", "cmp_resolution", CORNERS, 3, "schematic tune_cmp"),
    ("SC cell: integrator's signs either side of the balance (1 = right; project row)", "tune_sc", "sc_sign_ok", "", "sc_sign", CORNERS, 3, SC),
    ("SC cell: the replica's mean dv against Cs's (project row)", "tune_sc", "sc_dv_err_pct", "%", "sc_dv", CORNERS, 3, SC),
    ("SC cell: the replica's largest Vsb while waking", "tune_sc", "sc_rep_vsb_wake_v", "V", None, CORNERS, 3, SC),
    ("Auto mode: cutoff right after the approximation at fclk = 1 MHz, the bench's NH = 4 and T_DAC = 4, from fclk/100 (project row)", "autotune", "fc_err_pct", "%", "auto_fc10", ["tt"], 3, AUTO),
    ("Auto mode: lock from rst_n, the bench's short waits", "autotune", "lock_ms", "ms", None, ["tt"], 3, AUTO),
    ("Auto mode: lock from rst_n at tunectl's defaults (Icarus schedule)", "autotune", "lock_defaults_ms", "ms", None, ["tt"], 3, AUTO),
    ("Auto mode: cutoff change for one code step at the locked code", "autotune", "step_pct", "%", None, ["tt"], 3, AUTO),
    ("Auto mode: the autotune bench's CPU time", "autotune", "cpu_s", "s", None, ["tt"], 3, AUTO),
    ("tunectl: failed checks of the logic bench (project row)", "tunectl", "tunectl_failures", "", "tunectl_logic", ["tt"], 3, LOGIC),
    ("tunectl: unknown outputs after reset (project row)", "tunectl_reset", "tunectl_unknown_outputs", "", "tunectl_unknown", ["tt"], 3, LOGIC),
    ("tunectl flow: routing violations (project row)", "tunectl_flow", "flow_drc_violations", "", "flow_drc", ["tt"], 3, FLOW),
    ("tunectl flow: worst setup slack at the slow corner (project row)", "tunectl_flow", "flow_setup_slack_slow_ns", "ns", "flow_setup", ["tt"], 4, FLOW),
    ("tunectl flow: worst hold slack at the fast corner (project row)", "tunectl_flow", "flow_hold_slack_fast_ns", "ns", "flow_hold", ["tt"], 3, FLOW),
    ("tunectl flow: standard cells, fill and tap left out (project row)", "tunectl_flow", "flow_cells_logic", "", "flow_cells", ["tt"], 3, FLOW),
    ("tunectl flow: logic power at tt, vector-less estimate", "tunectl_flow", "flow_power_tt_uw", "uW", None, ["tt"], 3, FLOW),
]


# Figures that a limit of the specification bounds but no row of the run judges yet: (bench, figure) ->
# (the specification's row whose limit applies, the key that stands for it in signoff/pending).
UNJUDGED = {("tune_sc", "sc_rep_vsb_wake_v"): ("vsb", "auto_vsb")}


def limit_text(row):
    if row is None:
        return "recorded"
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def unjudged(bench, name, values, spec_rows):
    """The limit of the specification that bounds a figure no row judges, and whether the figures meet
    it: (limit, 'met' or 'not met'). Its pending key must stand in signoff/pending."""
    row, key = UNJUDGED[(bench, name)]
    pending = [line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()]
    if key not in pending:
        raise SystemExit(f"results: {bench}.{name} is judged by no row and signoff/pending has no {key}")
    lim = spec_rows[row]
    met = all(("max" not in lim or v <= lim["max"]) and ("min" not in lim or v >= lim["min"]) for v in values)
    return limit_text(lim) + " (specification)", "met" if met else "not met"


def row_status(row, status, stretch):
    """signoff's status of a row in the run, 'recorded' for a figure no row judges."""
    if row is None:
        return "recorded"
    if row in status:
        return status[row]
    if row in stretch:
        return "stretch: gates nothing"
    raise SystemExit(f"results: row {row} is neither in the run's report nor a stretch row")


def check_inputs(report, where):
    """The run must be of the tree as it is: every input signoff hashed must hash the same now, so
    that the commit the table names is the one that was run."""
    stale = [path for path, digest in report.get("inputs", {}).items()
             if not (ROOT / path).is_file() or hashlib.sha256((ROOT / path).read_bytes()).hexdigest() != digest]
    if not report.get("inputs"):
        raise SystemExit(f"results: {where} lists no inputs")
    if stale:
        raise SystemExit(f"results: {where} was run on other sources than the tree's: {', '.join(sorted(stale))}")


def main():
    report = json.loads((RUN / "report.json").read_text())
    check_inputs(report, "build/signoff/cirtri")
    status = {i["name"]: i["status"] for i in report["checks"]["spec"]["items"]}
    limits = tomllib.loads((ROOT / "signoff/cirtri.limits.toml").read_text())
    stretch = {r["name"] for r in limits["spec"] if r.get("stretch")}
    spec_rows = {r["name"]: r for r in limits["spec"]}
    verdict = report["verdict"]
    rows = []
    one_run = {b["name"] for b in tomllib.loads((ROOT / CONFIG).read_text()).get("bench", []) if "no_corners" in b}

    for label, bench, name, unit, row, corners, nd, netlist in PER_CORNER:
        if bench in one_run:
            # a bench with no_corners runs once, whatever corner signoff files it under
            vals = [figure(bench, corners[0], name)]
            cells = f"{fmt(vals[0], nd)} (one run)"
            where = f"{bench}, no corners"
        else:
            vals = [figure(bench, c, name) for c in corners]
            cells = ", ".join(f"{fmt(v, nd)} ({c})" for c, v in zip(corners, vals))
            where = f"{bench}, {', '.join(corners) if len(corners) < 5 else 'all five corners'}"
        st = row_status(row, status, stretch)
        if (bench, name) in UNJUDGED:
            st = ", ".join(unjudged(bench, name, vals, spec_rows))
        rows.append((label, cells, unit, where, netlist, st))
    th = sample_figures("thd")
    rows.append(("THD, 0.5 Vpp out, worst sample (project row)", f"{fmt(max(f['thd_db'] for f in th))} (worst of {len(th)})",
                 "dB", "thd, tt, fixed seeds", CHANNEL, status.get("thd_mismatch", "-")))
    rows.append(("Largest Vsb in the THD run, worst sample (project row)", fmt(max(f["vsb_max_v"] for f in th)),
                 "V", "thd, tt, fixed seeds", CHANNEL, status.get("vsb_mismatch", "-")))
    rows.append(("Smallest Vsb in the THD run (pull-ups' headroom), worst sample", fmt(min(f["vsb_min_v"] for f in th)),
                 "V", "thd, tt, fixed seeds", CHANNEL, "recorded"))
    cm = sample_figures("cmrr")
    worst = min(cm, key=lambda f: f["cmrr_db"])
    offs = max(abs(f["offset_mv"]) for f in cm)
    rows.append(("CMRR at 50 Hz, worst of the mismatch samples",
                 f"{fmt(worst['cmrr_db'])} (worst of {len(cm)})", "dB", "cmrr, tt, fixed seeds", CHANNEL, status.get("cmrr", "-")))
    rows.append(("Output offset, untrimmed, largest of the same samples", fmt(offs), "mV", "cmrr, tt, fixed seeds", CHANNEL, "recorded"))
    rows.append(("Peaking above the 1 kHz gain, worst sample (project row)", fmt(max(f["peak_db"] for f in cm)),
                 "dB", "cmrr, tt, fixed seeds", CHANNEL, status.get("peaking", "-")))
    rows.append(("Common-mode error from vcm, worst sample (project row)", fmt(max(f["cm_err_mv"] for f in cm)),
                 "mV", "cmrr, tt, fixed seeds", CHANNEL, status.get("cm_mismatch", "-")))
    rows.append(("Largest Vsb at rest, worst sample", fmt(max(f["vsb_rest_max_v"] for f in cm)),
                 "V", "cmrr, tt, fixed seeds", CHANNEL, "recorded"))

    ota = json.loads((OTA_RUN / "report.json").read_text())
    check_inputs(ota, "build/signoff/bdota")
    ofig = ota["figures"]
    ostat = {i["name"]: i["status"] for i in ota["checks"]["spec"]["items"]}
    for key in ("bdota.area_um2", "bdota.wiring_fF", "spec.bdota_gm"):
        if key not in ofig:
            raise SystemExit(f"results: {key} missing from {OTA_RUN.relative_to(ROOT)}/report.json")
    gm = {c: figures_of(OTA_RUN, "bdota_gm", c)["gm_us"] for c in CORNERS}
    rows.append(("bdota's gm at vt_hi, outputs at vcm (its own row)", ", ".join(f"{fmt(gm[c])} ({c})" for c in CORNERS),
                 "uS", "bdota_gm, all five corners, signoff/bdota.toml", "extracted bdota", ostat.get("bdota_gm", "-")))
    rows.append(("bdota's layout: area; wiring capacitance", f"{fmt(ofig['bdota.area_um2'], 5)} um^2; {fmt(ofig['bdota.wiring_fF'])} fF",
                 "", f"signoff/bdota.toml (DRC {ota['checks']['drc']['status']}, LVS {ota['checks']['lvs']['status']})",
                 "layout", "recorded"))
    commit = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h"],
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    if dirty:
        commit += " (with uncommitted changes outside the run's inputs)"
    lines = [f"Made by `python3 tools/results.py` from a whole `signoff run {CONFIG}` (verdict: {verdict}) "
             f"and `signoff run signoff/bdota.toml` (verdict: {ota['verdict']}) at commit {commit}; "
             "transistors: the netlist column says which blocks are extracted from layout and which schematic; "
             "status is signoff's for the row, or, where no row judges a figure that a limit of the specification "
             "bounds, that limit and whether the figure meets it.", "",
             "| Figure | Value (corner) | Unit | Bench, corners | Netlist | Status |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    table = "\n".join(lines)
    if "--check" in sys.argv:
        print(table)
        return
    readme = ROOT / "README.md"
    text = readme.read_text()
    begin, end = "<!-- results:begin (generated by tools/results.py) -->", "<!-- results:end -->"
    if begin not in text or end not in text:
        raise SystemExit("results: README.md has no results markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    readme.write_text(head + begin + "\n" + table + "\n" + end + tail)


if __name__ == "__main__":
    main()
