#!/usr/bin/env python3
"""tunectl through the stock OpenROAD flow (ORFS at FLOW_HOME, sky130hd), its figures as 'name = number'."""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

# paths: the project's root from this file; outputs under build/flow, or SIGNOFF_DIR when set
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join(ROOT, "flow", "tunectl")
PLATFORM, NAME = "sky130hd", "tunectl"
# corners: the Liberty of each figure session (slow and fast as in config.mk, tt for power)
LIBS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95", "tt": "tt_025C_1v80"}
NUM_CORES = "2"


def say(text):
    print(text, file=sys.stderr, flush=True)


def fail(text):
    say("tunectl flow: FAIL: " + text)
    sys.exit(1)


def run(cmd, log, env):
    """Run one command with its output in log; a non-zero exit fails the script, showing the log's end."""
    with open(log, "w") as out:
        rc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=WORK).returncode
    if rc != 0:
        with open(log) as f:
            tail = f.read().splitlines()[-30:]
        fail("%s exited %d; the end of %s:\n%s" % (cmd[0], rc, log, "\n".join(tail)))


def number(text, what):
    """A finite number read from a report, or the script fails (never a zero in its place)."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail("%s: %r is not a number" % (what, text))
    if value != value or value in (float("inf"), float("-inf")):
        fail("%s: %r is not finite" % (what, text))
    return value


def metric(metrics, key, what):
    if key not in metrics:
        fail("%s: no %s in the flow's metrics" % (what, key))
    return number(metrics[key], what)


def read_json(path):
    if not os.path.isfile(path):
        fail("missing report " + path)
    with open(path) as f:
        return json.load(f)


def main():
    t0, c0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    say("tunectl flow: rtl/tunectl.sv, ORFS, %s, work folder %s" % (PLATFORM, WORK))

    # check: the tools and kit this needs
    flow_home, pdk_root = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME must name ORFS's flow folder (with its Makefile)")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    libdir = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    libs = {c: os.path.join(libdir, "sky130_fd_sc_hd__%s.lib" % n) for c, n in LIBS.items()}
    for path in libs.values():
        if not os.path.isfile(path):
            fail("missing Liberty " + path)
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail("%s is not on PATH" % tool)

    # clean: every run is a whole run; HOME for the tools is a folder of the run's own
    sub = os.path.join(PLATFORM, NAME, "base")
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(WORK, part, sub), ignore_errors=True)
    home = os.path.join(WORK, "home")
    shutil.rmtree(home, ignore_errors=True)
    os.makedirs(home)
    env = dict(os.environ, HOME=home, CIRTRI_ROOT=ROOT, NUM_CORES=NUM_CORES)
    results = os.path.join(WORK, "results", sub)
    logs = os.path.join(WORK, "logs", sub)
    reports = os.path.join(WORK, "reports", sub)

    # flow: synthesis to the final report and GDS, ORFS's own Makefile
    say("flow: make finish (log %s)" % os.path.join(WORK, "flow.log"))
    run(["make", "-C", flow_home, "DESIGN_CONFIG=" + os.path.join(DESIGN, "config.mk"),
         "WORK_HOME=" + WORK, "NUM_CORES=" + NUM_CORES, "finish"],
        os.path.join(WORK, "flow.log"), env)
    for path in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(results, path)):
            fail("the flow left no " + path)

    # figures: one openroad session a corner on the final design (figures.tcl)
    fig = {}
    for corner, lib in libs.items():
        log = os.path.join(WORK, "figures_%s.log" % corner)
        say("figures: %s corner (log %s)" % (corner, log))
        run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(DESIGN, "figures.tcl")], log,
            dict(env, TUNECTL_CORNER=corner, TUNECTL_LIB=lib, TUNECTL_RESULTS=results,
                 TUNECTL_SDC=os.path.join(DESIGN, "constraint.sdc")))
        with open(log) as f:
            text = f.read()
        fig[corner] = {k: number(v, "%s %s" % (corner, k))
                       for k, v in re.findall(r"^figure: (\w+) = (\S+)$", text, re.M)}
        # power: the Total line of report_power, in W (internal, switching, leakage, total)
        if corner == "tt":
            m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
            if not m:
                fail("no Total line in the power report " + log)
            fig["tt"]["power_w"] = number(m.group(4), "tt power")

    # drc: the detailed router's count, its report's entries agreeing
    route = read_json(os.path.join(logs, "5_2_route.json"))
    drc = metric(route, "detailedroute__route__drc_errors", "route DRC")
    drc_rpt = os.path.join(reports, "5_route_drc.rpt")
    if not os.path.isfile(drc_rpt):
        fail("missing report " + drc_rpt)
    with open(drc_rpt) as f:
        listed = len(re.findall(r"^\s*violation type:", f.read(), re.M | re.I))
    if listed != drc:
        fail("route DRC: metric %g, report %d" % (drc, listed))

    # cells: the final report's counts (its instance count leaves out fill cells), checked against
    # the final database's own count
    final = read_json(os.path.join(logs, "6_report.json"))
    counted = metric(final, "finish__design__instance__count", "cells")
    fill = metric(final, "finish__design__instance__count__class:fill_cell", "fill cells")
    tap = metric(final, "finish__design__instance__count__class:tap_cell", "tap cells")
    cells_all, cells_logic = counted + fill, counted - tap
    if (cells_all, cells_logic) != (fig["tt"].get("cells_all"), fig["tt"].get("cells_logic")):
        fail("cells: metrics %g and %g, database %s and %s" % (
            cells_all, cells_logic, fig["tt"].get("cells_all"), fig["tt"].get("cells_logic")))
    area = metric(final, "finish__design__core__area", "core area")

    for corner, key in (("slow", "setup_slack_ns"), ("fast", "hold_slack_ns")):
        if key not in fig[corner]:
            fail("%s: no %s in figures_%s.log" % (corner, key, corner))
    if "power_w" not in fig["tt"]:
        fail("no tt power")

    # print: the figures on stdout
    print("flow_drc_violations = %d" % drc)
    print("flow_setup_slack_slow_ns = %.3f" % fig["slow"]["setup_slack_ns"])
    print("flow_hold_slack_fast_ns = %.3f" % fig["fast"]["hold_slack_ns"])
    # cells: flow_cells counts every instance of the final design (fill and tap cells too; this flow
    # places no decap), flow_cells_logic leaves out fill, tap and decap cells
    print("flow_cells = %d" % cells_all)
    print("flow_cells_logic = %d" % cells_logic)
    # power: a vector-less estimate by OpenSTA report_power at tt, with the activities of figures.tcl
    print("flow_power_tt_uw = %.3f" % (fig["tt"]["power_w"] * 1e6))
    print("flow_area_um2 = %.1f" % area)

    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    say("tunectl flow: done in %.0f s wall, %.0f s CPU (user %.0f, system %.0f)" % (
        time.time() - t0, (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime),
        c1.ru_utime - c0.ru_utime, c1.ru_stime - c0.ru_stime))


if __name__ == "__main__":
    main()
