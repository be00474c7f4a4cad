"""Group the preamp noise run's integrated input-referred contributions (ngspice noise2 vectors
inoise_total.<device>, in V rms) into OTA devices, pseudo-resistors and electrodes; print uVrms."""
import os, re, math
log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")).read()
groups = {"ota": 0.0, "pr": 0.0, "el": 0.0}
for m in re.finditer(r"^inoise_total[._](\S+) = (\S+)$", log, re.M):
    name, v = m.group(1), float(m.group(2))
    if name.startswith("m."):
        if not name.endswith(("_01v8", "_01v8_lvt")):
            continue                  # per-generator sub-vectors (.1overf, .id, ...)
        groups["pr" if ".xr" in name else "ota"] += v * v
    elif re.fullmatch(r"rs[pn]", name):
        groups["el"] += v * v         # the two 10 kOhm electrodes
for k, v in groups.items():
    print(f"vn_{k}_uvrms = {math.sqrt(v) * 1e6:.4g}")
