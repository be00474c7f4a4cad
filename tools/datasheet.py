#!/usr/bin/env python3
"""Writes the generated parts of doc/datasheet.md from the last whole run (make test).

Reads build/signoff/cirtri/report.json (each row's status and the run's inputs), the log of every
bench at every corner under build/signoff/cirtri/spec/ (the figures each printed as "name = value"),
and build/signoff/bdota/report.json (the drawn OTA's own run), and replaces the parts of
doc/datasheet.md between its markers: pins (output common mode and the 10 kHz setting per corner),
figures (every figure with its source, corner and bench), area (tools/area.py) and plots. A missing
log, figure or marker stops it: nothing is left blank.
Usage: python3 tools/datasheet.py [--check]   (--check prints the parts and writes nothing)
"""
import json
import subprocess
import sys
import tomllib

import area
from results import (CHANNEL, CORNERS, OTA_RUN, PER_CORNER, ROOT, RUN, UNJUDGED, check_inputs, figure, figures_of,
                     fmt, limit_text, row_status, sample_figures, unjudged)

SHEET = ROOT / "doc/datasheet.md"
TRANSISTORS = "transistors: " + CHANNEL


def main():
    report = json.loads((RUN / "report.json").read_text())
    check_inputs(report, "build/signoff/cirtri")
    status = {i["name"]: i["status"] for i in report["checks"]["spec"]["items"]}
    limits = tomllib.loads((ROOT / "signoff/cirtri.limits.toml").read_text())
    limits_spec = {r["name"]: r for r in limits["spec"]}
    rows = dict(limits_spec)
    rows.update({r["name"]: r for r in tomllib.loads((ROOT / "signoff/cirtri.toml").read_text()).get("spec", [])})
    verdict = report["verdict"]
    parts = {}

    # ---- pins: output common mode and the 10 kHz setting, per corner
    lines = ["Per corner, from the gain bench of the whole run (" + TRANSISTORS + "): the outputs' common mode",
             "at the operating point (it tracks vcm), and the Vtune setting that puts the cutoff at 10 kHz",
             "(the bench's bisection on vt; vtune = vdd - vt).", "",
             "| corner | vcm (V) | output common mode (V) | vt for 10 kHz (V) | vtune for 10 kHz (V) |",
             "|---|---|---|---|---|"]
    supplies = {c["name"]: c["vdd"] for c in limits["corner"]}
    for c in CORNERS:
        vt10 = figure("gain", c, "vt_10k_v")
        lines.append(f"| {c} | {figure('gain', c, 'vcm_v'):.3f} | {figure('gain', c, 'out_cm_v'):.3f} | {vt10:.3f} | "
                     f"{supplies[c] - vt10:.3f} |")
    parts["pins"] = lines

    # ---- figures
    commit = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h"],
                            capture_output=True, text=True, check=True).stdout.strip()
    head = ["Made by `python3 tools/datasheet.py` from a whole `signoff run signoff/cirtri.toml` (verdict: "
            f"{verdict}) of the sources at commit {commit} (make test; the run's inputs are checked against the "
            "tree); each bench's log under build/signoff/cirtri/spec/BENCH/CORNER. Source: " + TRANSISTORS + ", "
            "unless the row says model. Status is signoff's for the row, or, where no row judges a figure that a "
            "limit of the specification bounds, whether the figure meets it.", "",
            "| figure | limit | unit | " + " | ".join(CORNERS) + " | bench | source | status |",
            "|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    body = []

    stretch = {name for name, r in rows.items() if r.get("stretch")}
    for label, bench, name, unit, row, corners, nd, netlist in PER_CORNER:
        vals = {c: figure(bench, c, name) for c in corners}
        cells = [fmt(vals[c], nd) if c in vals else "-" for c in CORNERS]
        source = "transistors: " + netlist if netlist == CHANNEL else netlist
        lim, st = limit_text(rows.get(row)), row_status(row, status, stretch)
        if (bench, name) in UNJUDGED:
            lim, st = unjudged(bench, name, list(vals.values()), limits_spec)
        body.append(f"| {label} | {lim} | {unit} | " + " | ".join(cells) + f" | {bench} | {source} | {st} |")

    th = sample_figures("thd")
    cm = sample_figures("cmrr")
    for label, vals, unit, bench, row, pick in [
            ("CMRR at 50 Hz, capacitors' mismatch included", [f["cmrr_db"] for f in cm], "dB", "cmrr", "cmrr", min),
            ("Output offset, untrimmed (largest magnitude)", [abs(f["offset_mv"]) for f in cm], "mV", "cmrr", None, max),
            ("Peaking above the 1 kHz gain (project row)", [f["peak_db"] for f in cm], "dB", "cmrr", "peaking", max),
            ("Common-mode error from vcm (project row)", [f["cm_err_mv"] for f in cm], "mV", "cmrr", "cm_mismatch", max),
            ("THD, 0.5 Vpp output (project row)", [f["thd_db"] for f in th], "dB", "thd", "thd_mismatch", max),
            ("Largest source-body voltage, THD run (project row)", [f["vsb_max_v"] for f in th], "V", "thd", "vsb_mismatch", max)]:
        lim = limit_text(rows.get(row)) if row else "recorded"
        st = status.get(row, "recorded") if row else "recorded"
        body.append(f"| {label}, worst of {len(vals)} fixed-seed mismatch samples | {lim} | {unit} | "
                    f"{fmt(pick(vals))} | - | - | - | - | {bench} (tt) | {TRANSISTORS} | {st} |")

    ota = json.loads((OTA_RUN / "report.json").read_text())
    check_inputs(ota, "build/signoff/bdota")
    ostat = {i["name"]: i["status"] for i in ota["checks"]["spec"]["items"]}
    gm = [fmt(figures_of(OTA_RUN, "bdota_gm", c)["gm_us"]) for c in CORNERS]
    gm_row = {r["name"]: r for r in tomllib.loads((ROOT / "signoff/bdota.toml").read_text())["spec"]}["bdota_gm"]
    body.append("| bdota's gm at vt_hi, outputs at vcm (its own row, signoff/bdota.toml) | "
                + limit_text(gm_row) + " | uS | "
                + " | ".join(gm) + f" | bdota_gm | bdota extracted from its layout | {ostat.get('bdota_gm', '-')} |")
    parts["figures"] = head + body

    # ---- area
    ofig = ota["figures"]
    drawn = ofig["bdota.area_um2"]
    table, factor = area.rows(drawn)
    lines = [f"bdota from its layout (signoff run signoff/bdota.toml, verdict {ota['verdict']}: DRC "
             f"{ota['checks']['drc']['status']}, LVS {ota['checks']['lvs']['status']}; wiring "
             f"{fmt(ofig['bdota.wiring_fF'])} fF extracted). The other blocks are not drawn: their areas are "
             f"estimates by tools/area.py (MOS gate area times {factor:.1f}, the drawn OTA's own ratio of its "
             "layout less its MIM squares to its gate area, plus each MIM's footprint), not layout.", "",
             "| block | count | MOS gate area (um^2) | MIM footprint (um^2) | area each (um^2) | how |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for name, mos, mim, a, how in table:
        n = 4 if name.startswith("bdota") else 1
        total += n * a
        lines.append(f"| {name} | {n} | {mos:.0f} | {mim:.0f} | {a:.0f} | {how} |")
    lines.append(f"| channel, blocks side by side, top wiring not counted | | | | {total:.0f} | "
                 "sum of the rows (an estimate: the blocks are not placed) |")
    parts["area"] = lines

    # ---- plots
    parts["plots"] = [
        "Made by `make plots` (tools/plots.py) from the same whole run as the figures above.", "",
        "![response over the Vtune span](plots/response.png)",
        "![input-referred noise density](plots/noise_density.png)",
        "![THD spectrum](plots/thd_spectrum.png)",
        "![cutoff against vt](plots/tune.png)",
        "![noise shares](plots/noise.png)",
        "![bdota layout](plots/bdota_layout.png)"]

    if "--check" in sys.argv:
        for k, v in parts.items():
            print(f"== {k}")
            print("\n".join(v))
        return
    text = SHEET.read_text()
    for key, lines in parts.items():
        begin, end = f"<!-- {key}:begin (generated by tools/datasheet.py) -->", f"<!-- {key}:end -->"
        if begin not in text or end not in text:
            raise SystemExit(f"datasheet: doc/datasheet.md has no {key} markers")
        head_t, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        text = head_t + begin + "\n" + "\n".join(lines) + "\n" + end + tail
    SHEET.write_text(text)


if __name__ == "__main__":
    main()
