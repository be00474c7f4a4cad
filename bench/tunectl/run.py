#!/usr/bin/env python3
"""tunectl logic bench: the model bench and the reset test of rtl/tunectl.sv in Icarus"""
# Usage: python3 bench/tunectl/run.py [model|reset]   (from the project root, or with ROOT set;
# both benches without an argument)
# Build output in $SIGNOFF_DIR if set, else build/tunectl_bench/ under the root. Progress goes to
# stderr; the benches' "name = value" lines go to stdout. Exit status 1 when a compilation or a
# simulation fails (the reset test's $fatal on an unknown output included) or a figure is missing.
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.environ.get("ROOT") or os.path.dirname(os.path.dirname(HERE))
RTL = "rtl/tunectl.sv"
# parameter files made by the model bench: tt the model's own case, the other corners this bench's
PARAMS = {"tt": "tests/cases/model/params_tt.txt"}
PARAMS.update({c: f"tests/cases/tunectl/params_{c}.txt" for c in ("ss_hot", "ss_cold", "ff_cold", "ff_hot")})
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# (argument, top, source, figures it must print)
BENCHES = [
    ("model", "tb_tunectl_model", "bench/tunectl/tb_tunectl_model.sv",
     ["tunectl_cases", "tunectl_failures"] + [f"tunectl_sar_code_{c}" for c in PARAMS]),
    ("reset", "tb_tunectl_reset", "bench/tunectl/tb_tunectl_reset.sv", ["tunectl_unknown_outputs"]),
]


def say(text):
    print(f"tunectl bench: {text}", file=sys.stderr, flush=True)


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tunectl_bench")
    os.makedirs(out, exist_ok=True)
    pick = sys.argv[1:] or ["model", "reset"]
    unknown = [w for w in pick if w not in [b[0] for b in BENCHES]]
    if unknown:
        say(f"unknown bench {' '.join(unknown)} (model or reset)")
        return 2
    ok = True
    for c, f in PARAMS.items():
        if not os.path.isfile(os.path.join(ROOT, f)):
            say(f"missing parameter file for {c}: {f}")
            ok = False
    plusargs = [f"+params_{c}={os.path.join(ROOT, f)}" for c, f in PARAMS.items()]
    for key, name, src, need in BENCHES:
        if key not in pick:
            continue
        vvp = os.path.join(out, f"{name}.vvp")
        say(f"iverilog -g2012 {RTL} {src}")
        done = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, RTL), os.path.join(ROOT, src)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            say(f"{name}: iverilog failed (exit {done.returncode}): {done.stderr.strip()[:2000]}")
            ok = False
            continue
        say(f"vvp -n {name}.vvp")
        ran = subprocess.run(["vvp", "-n", vvp] + (plusargs if key == "model" else []),
                             cwd=out, capture_output=True, text=True)
        with open(os.path.join(out, f"{name}.log"), "w") as log:
            log.write(ran.stdout + ran.stderr)
        got = set()
        for line in ran.stdout.splitlines():
            m = FIGURE.match(line)
            if m:
                got.add(m.group(1))
                print(f"{m.group(1)} = {m.group(2)}", flush=True)
            elif line.startswith("FAIL"):
                say(f"{name}: {line}")
        for line in ran.stderr.splitlines():
            say(f"{name}: {line}")
        if ran.returncode != 0:
            say(f"{name}: vvp exit {ran.returncode} (log {os.path.join(out, name + '.log')})")
            ok = False
        missing = [n for n in need if n not in got]
        if missing:
            say(f"{name}: figures missing: {', '.join(missing)}")
            ok = False
    say("done" if ok else "failed")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
