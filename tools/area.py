#!/usr/bin/env python3
"""Area of the channel's blocks: the drawn OTA's from its layout run, the undrawn blocks' as estimates.

An estimate counts, in a block's netlist (cir/*.spice, subcircuits expanded, m= copies counted):
- each MOS by its gate area W * L, scaled by one factor taken from the drawn OTA: the drawn area of
  bdota less its MIM squares' footprint, over its MOS gate area (so the factor holds the OTA's
  diffusion, contacts, wells, guard rings and routing channels, and the estimate says so);
- each MIM capacitor by its footprint (w + 3) (l + 3) um: the 0.14 um metal3 enclosure and the
  1.34 um spacing to unrelated metal3 (Magic's rule, Cirtri kit notes) on each side, rounded up.
Usage: python3 tools/area.py DRAWN_BDOTA_UM2   (prints the table rows; tools/datasheet.py imports it)
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAM = re.compile(r"\b(w|l|m|mult)=([0-9.eE+-]+)")
MIM_MARGIN = 3.0


def subckts(path):
    """{name: [(kind, model_or_subckt, params)]} for every subcircuit of one netlist file."""
    out, cur = {}, None
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            cur = line.split()[1]
            out[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur and low.startswith("x"):
            words = line.split()
            params = {k: float(v) for k, v in PARAM.findall(line)}
            target = next((w for w in reversed(words) if "=" not in w), None)
            out[cur].append((target, params))
    return out


def tally(cells, name, seen=()):
    """(MOS gate area, MIM footprint) of subcircuit name, in um^2, its children expanded."""
    if name in seen:
        raise SystemExit(f"area: {name} instantiates itself")
    if name not in cells:
        raise SystemExit(f"area: no subcircuit {name}")
    mos = mim = 0.0
    for target, p in cells[name]:
        m = p.get("m", p.get("mult", 1.0))
        if target.startswith("sky130_fd_pr__cap_mim"):
            mim += m * (p["w"] + MIM_MARGIN) * (p["l"] + MIM_MARGIN)
        elif target.startswith("sky130_fd_pr__") and "fet" in target:
            mos += m * p["w"] * p["l"]
        elif target.startswith("sky130_fd_pr__"):
            raise SystemExit(f"area: {name} holds a device the estimate does not know: {target}")
        else:
            a, b = tally(cells, target, seen + (name,))
            mos, mim = mos + m * a, mim + m * b
    return mos, mim


def rows(drawn_bdota):
    """[(block, mos_um2, mim_um2, area_um2, how)] with the factor from the drawn OTA."""
    cells = {}
    for f in ["bdota", "preamp", "bias", "biquad"]:
        cells.update(subckts(ROOT / "cir" / f"{f}.spice"))
    mos_b, mim_b = tally(cells, "bdota")
    factor = (drawn_bdota - mim_b) / mos_b
    out = [("bdota (one of four)", mos_b, mim_b, drawn_bdota, "drawn: layout/bdota.py, signoff/bdota.toml")]
    for name, label in [("preamp_open", "preamplifier"), ("bias_open", "bias block")]:
        mos, mim = tally(cells, name)
        out.append((label, mos, mim, factor * mos + mim, f"estimate: MOS gate area x {factor:.1f} + MIM footprints"))
    # the biquad's own devices: its MIM arrays (its four OTAs are counted above)
    mos, mim = tally(cells, "biquad_open")
    mos_o, mim_o = tally(cells, "bdota")
    out.append(("biquad's MIM arrays (C1, C2)", mos - 4 * mos_o, mim - 4 * mim_o, mim - 4 * mim_o,
                "estimate: MIM footprints"))
    return out, factor


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    table, factor = rows(float(sys.argv[1]))
    for r in table:
        print(f"{r[0]}: MOS gate {r[1]:.0f} um^2, MIM {r[2]:.0f} um^2, area {r[3]:.0f} um^2 ({r[4]})")


if __name__ == "__main__":
    main()
