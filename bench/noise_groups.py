#!/usr/bin/env python3
"""Post script of the noise bench: groups the integrated input-referred noise (10 Hz to 10 kHz) that
ngspice's noise2 plot gives for each device (inoise_total.<device>, V rms, printed by `print all`)
into the channel's blocks, and prints each share in uVrms: the preamplifier's transistors apart from
its pseudo-resistors, the pseudo-resistors, each filter OTA, the bias block and the electrodes.
A share is the root of the sum of its devices' squares (the sources are uncorrelated). The sum of
every device is compared with ngspice's own inoise_total, and a gap over 1% fails the run."""
import math
import os
import re
import sys

log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")).read()
groups = {"preamp_ota": 0.0, "preamp_pr": 0.0, "ota1": 0.0, "ota2": 0.0, "ota3": 0.0, "ota4": 0.0,
          "bias": 0.0, "electrodes": 0.0}
total = None
seen = 0
for m in re.finditer(r"^inoise_total(?:[._](\S+))? = (\S+)\s*$", log, re.M):
    name, v = m.group(1), float(m.group(2))
    if name is None:
        total = v
        continue
    if name.startswith("m."):
        if not re.search(r"\.m(sky130_fd_pr__\w+)$", name) or re.search(r"\.(1overf|id|rd|rs|rg)$", name):
            continue  # per-generator sub-vectors of a device
        key = None
        if ".xpre." in name:
            key = "preamp_pr" if ".xrp" in name or ".xrn" in name else "preamp_ota"
        elif ".xbias." in name:
            key = "bias"
        else:
            k = re.search(r"\.xbq\.xo\.x([1-4])\.", name)
            key = f"ota{k.group(1)}" if k else None
        if key is None:
            print(f"ERROR: noise device {name} belongs to no block", file=sys.stderr)
            sys.exit(1)
        groups[key] += v * v
        seen += 1
    elif name in ("rep", "ren"):
        groups["electrodes"] += v * v
        seen += 1
if total is None or seen == 0:
    print("ERROR: no per-device noise in the run's log", file=sys.stderr)
    sys.exit(1)
s = math.sqrt(sum(groups.values()))
if abs(s - total) > 0.01 * total:
    print(f"ERROR: the blocks' shares add to {s:.4g} V rms against inoise_total {total:.4g}", file=sys.stderr)
    sys.exit(1)
for k, v in groups.items():
    print(f"vn_{k}_uvrms = {math.sqrt(v) * 1e6:.4g}")
bq = math.sqrt(sum(groups[f"ota{i}"] for i in range(1, 5)))
print(f"vn_biquad_uvrms = {bq * 1e6:.4g}")
