"""Read the THD that ngspice's fourier command printed for vd in the thd bench's run.log; print it in dB."""
import os, re, math
log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")).read()
m = re.search(r"Fourier analysis for vd:.*?THD: ([0-9.eE+-]+) %", log, re.S)
if not m:
    raise SystemExit("thd_post: no Fourier THD for vd in run.log")
print(f"thd_pre_db = {20 * math.log10(float(m.group(1)) / 100):.2f}")
