"""bdota layout: the body-driven triode OTA of cir/bdota.spice, drawn with klayout.db.

Run: $PYTHON_EXE layout/bdota.py   ->  build/gds/bdota.gds (cell bdota, everything flat in it).

Structure
- Devices stand in rows (ROWS, top to bottom). In a row each device is a horizontal diffusion crossed
  by vertical gates (W up, L across); several fingers share diffusion. Diffusion bottoms are aligned.
- Every terminal comes down on a vertical met1 "pin": each source/drain contact column, and each gate
  through a poly contact just under the diffusion.
- Under each row is a channel: one horizontal met2 track per net of that row; each pin ends on its
  net's track with a via1.
- Right of all rows is the trunk field: one vertical met3 trunk per net that leaves its row (or is a
  port); each track runs right to its trunk and drops a via2 there. Port labels sit on the trunks.
- Taps: a contacted tap column starts every well piece (n-tap, to the well's net) and every substrate
  run (p-tap, to vss), and another is added wherever diffusion would lie over 12 um from the last one.
- Wells: consecutive p-devices of one body net share an n-well piece; pieces of different nets (and
  substrate runs) are kept 2.5 um apart. Wells of one net in different pieces join through their taps.
- The three 1.25 pF MIM capacitors (one per regulation amplifier) sit above the rows; their bottom
  plates (vss) join the vss trunk on met3; each top plate reaches its amplifier's output trunk on met4.

To change a size: edit W, L (and nf, fingers) on the device's line in DEVICES or RA below.
"""
import os
import klayout.db as db

# ----------------------------------------------------------------------------------------------
# Device table. kind: n = nfet_01v8, p = pfet_01v8, pl = pfet_01v8_lvt (gets lvtn),
# pd = dummy pfet (every terminal at vdd: a shorted dummy, dropped by LVS).
# W and L in um as in cir/bdota.spice; nf fingers of W/nf each (LVS merges them back to W).
# row: the row it stands in, optionally "row/piece" to give it a well piece of its own.
# ----------------------------------------------------------------------------------------------
DEVICES = [
    # name    kind  W     L   nf  d      g      s      b      row
    # core, common centroid: M1 halves outside, M2 halves next, M14/M13 in the middle, each in a
    # well piece of its own body net, shorted dummies at both ends (same poly and well surroundings)
    ("XD1",  "pd",  2,    8,  1, "vdd", "vdd", "vdd", "bn",  "cc/1"),
    ("XM1a", "p",   2,    8,  1, "d1",  "vg",  "vdd", "bn",  "cc/1"),
    ("XM2a", "p",   2,    8,  1, "d2",  "vg",  "vdd", "bp",  "cc/2"),
    ("XM14", "p",   2,    8,  1, "d3",  "vgf", "vdd", "bn",  "cc/3"),
    ("XM13", "p",   2,    8,  1, "d3",  "vgf", "vdd", "bp",  "cc/4"),
    ("XM2b", "p",   2,    8,  1, "d2",  "vg",  "vdd", "bp",  "cc/5"),
    ("XM1b", "p",   2,    8,  1, "d1",  "vg",  "vdd", "bn",  "cc/6"),
    ("XD2",  "pd",  2,    8,  1, "vdd", "vdd", "vdd", "bn",  "cc/6"),
    # level shifters (body = source = bn/bp) and the lvt cascodes in wells of their own sources;
    # in the core's row so the bn/bp and d1/d2/d3 tracks are shared with the pair
    ("XLn",  "pl",  2,    4,  1, "vss", "inn", "bn",  "bn",  "cc/7"),
    ("XM3",  "pl",  4,    1,  1, "outp", "vc1", "d1",  "d1", "cc/8"),
    ("XM15", "pl",  4,    1,  1, "ncm", "vc3", "d3",  "d3",  "cc/9"),
    ("XM4",  "pl",  4,    1,  1, "outn", "vc2", "d2",  "d2", "cc/10"),
    ("XLp",  "pl",  2,    4,  1, "vss", "inp", "bp",  "bp",  "cc/11"),
    # CMFB sense and replica triodes (lvt, vdd well): one row, lvtn over all of it
    ("XM24", "pl",  0.5,  16, 1, "s1r", "outp", "vdd", "vdd", "p3"),
    ("XM25", "pl",  0.5,  16, 1, "s1r", "outn", "vdd", "vdd", "p3"),
    ("XM26", "pl",  4,    8,  1, "n28", "vb",  "s1r", "vdd", "p3"),
    ("XM22", "pl",  0.5,  16, 1, "s2r", "vcm", "vdd", "vdd", "p3"),
    ("XM23", "pl",  0.5,  16, 1, "s2r", "vcm", "vdd", "vdd", "p3"),
    ("XM27", "pl",  4,    8,  1, "vb",  "vb",  "s2r", "vdd", "p3"),
    ("XM35", "pl",  0.5,  16, 1, "s3r", "vcm", "vdd", "vdd", "p3"),
    ("XM36", "pl",  0.5,  16, 1, "s3r", "vcm", "vdd", "vdd", "p3"),
    ("XM37", "pl",  4,    8,  1, "n29", "vb",  "s3r", "vdd", "p3"),
    # cmo and vgf diode stacks (two in series, three stacks each), side by side so they match
    ("XM32a", "p",  0.42, 12, 1, "cmo", "cmo", "m32a", "vdd", "p1"),
    ("XM32b", "p",  0.42, 12, 1, "m32a", "cmo", "vdd", "vdd", "p1"),
    ("XM33a", "p",  0.42, 12, 1, "vgf", "vgf", "m33a", "vdd", "p1"),
    ("XM33b", "p",  0.42, 12, 1, "m33a", "vgf", "vdd", "vdd", "p1"),
    ("XM32c", "p",  0.42, 12, 1, "cmo", "cmo", "m32c", "vdd", "p1"),
    ("XM32d", "p",  0.42, 12, 1, "m32c", "cmo", "vdd", "vdd", "p1"),
    ("XM33c", "p",  0.42, 12, 1, "vgf", "vgf", "m33c", "vdd", "p1"),
    ("XM33d", "p",  0.42, 12, 1, "m33c", "vgf", "vdd", "vdd", "p1"),
    ("XM32e", "p",  0.42, 12, 1, "cmo", "cmo", "m32e", "vdd", "p1"),
    ("XM32f", "p",  0.42, 12, 1, "m32e", "cmo", "vdd", "vdd", "p1"),
    ("XM33e", "p",  0.42, 12, 1, "vgf", "vgf", "m33e", "vdd", "p1"),
    ("XM33f", "p",  0.42, 12, 1, "m33e", "vgf", "vdd", "vdd", "p1"),
    # bias PMOS: the ib diode between its mirrors (pull-ups and the vbn feed)
    ("XUp",  "p",   16,   2,  2, "bp",  "ib",  "vdd", "vdd", "p2"),
    ("XB1",  "p",   8,    2,  1, "vbn", "ib",  "vdd", "vdd", "p2"),
    ("XB0",  "p",   32,   2,  4, "ib",  "ib",  "vdd", "vdd", "p2"),
    ("XUn",  "p",   16,   2,  2, "bn",  "ib",  "vdd", "vdd", "p2"),
    ("XB4",  "p",   1,    4,  1, "vbpc", "vbpc", "vdd", "vdd", "p2"),
    # NMOS sinks: outp and outn stacks side by side (matched), the CMFF stack with the bias NMOS
    ("XM7c", "n",   9.5,  18, 1, "s1b", "ncm", "vss", "vss", "n1"),
    ("XM8c", "n",   9.5,  18, 1, "s2b", "ncm", "vss", "vss", "n1"),
    ("XM7b", "n",   9.5,  18, 1, "s1a", "ncm", "s1b", "vss", "n1"),
    ("XM8b", "n",   9.5,  18, 1, "s2a", "ncm", "s2b", "vss", "n1"),
    ("XM7a", "n",   9.5,  18, 1, "t1",  "ncm", "s1a", "vss", "n1"),
    ("XM8a", "n",   9.5,  18, 1, "t2",  "ncm", "s2a", "vss", "n1"),
    ("XM5",  "n",   20,   4,  2, "outp", "ncm", "t1", "vss", "n1"),
    ("XM6",  "n",   20,   4,  2, "outn", "ncm", "t2", "vss", "n1"),
    ("XM17c", "n",  9.5,  18, 1, "s3b", "ncm", "vss", "vss", "n2"),
    ("XM17b", "n",  9.5,  18, 1, "s3a", "ncm", "s3b", "vss", "n2"),
    ("XM17a", "n",  9.5,  18, 1, "t3",  "ncm", "s3a", "vss", "n2"),
    ("XM16", "n",   20,   4,  2, "ncm", "ncm", "t3",  "vss", "n2"),
    ("XB2",  "n",   2,    4,  1, "vbn", "vbn", "vss", "vss", "n2"),
    ("XB3",  "n",   1,    4,  1, "vbpc", "vbn", "vss", "vss", "n2"),
    ("XM34", "n",   1,    4,  1, "vb",  "vbn", "vss", "vss", "n2"),
    # CMFB current mirrors: sense (M28 -> M30a-c) and reference (M29 -> M31a-c) interleaved
    ("XM30a", "n",  1.5,  20, 1, "cmo", "n28", "vss", "vss", "n3"),
    ("XM31a", "n",  1.5,  20, 1, "vgf", "n29", "vss", "vss", "n3"),
    ("XM30b", "n",  1.5,  20, 1, "cmo", "n28", "vss", "vss", "n3"),
    ("XM28", "n",   1.5,  20, 1, "n28", "n28", "vss", "vss", "n3"),
    ("XM29", "n",   1.5,  20, 1, "n29", "n29", "vss", "vss", "n3"),
    ("XM31b", "n",  1.5,  20, 1, "vgf", "n29", "vss", "vss", "n3"),
    ("XM30c", "n",  1.5,  20, 1, "cmo", "n28", "vss", "vss", "n3"),
    ("XM31c", "n",  1.5,  20, 1, "vgf", "n29", "vss", "vss", "n3"),
]

# Regulation amplifier bdota_ra (drawn three times, flat): local nets are prefixed per instance.
RA = [
    # name   kind  W    L   nf  d      g      s      b      row ("n" or "p": which RA row)
    ("XA0",  "n",  4,   4,  1, "tl",  "vbn", "vss", "vss", "n"),
    ("XA1",  "n",  10,  20, 1, "fa",  "ref", "tl",  "vss", "n"),
    ("XA2",  "n",  10,  20, 1, "fb2", "fb",  "tl",  "vss", "n"),
    ("XA9",  "n",  1,   8,  1, "ga",  "ga",  "vss", "vss", "n"),
    ("XA10", "n",  1,   8,  1, "out", "ga",  "vss", "vss", "n"),
    ("XA5",  "p",  12,  2,  2, "fa",  "vbp", "vdd", "vdd", "p"),
    ("XA6",  "p",  12,  2,  2, "fb2", "vbp", "vdd", "vdd", "p"),
    ("XA7",  "p",  4,   1,  1, "ga",  "vbpc", "fa", "vdd", "p"),
    ("XA8",  "p",  4,   1,  1, "out", "vbpc", "fb2", "vdd", "p"),
]
RA_MIM = 25.0          # XCc: w = l = 25 um (1.25 pF), top plate = out, bottom plate = vss
# instance: ports (ref fb out vbp vbpc vbn) and the rows of its NMOS and PMOS
RA_INST = [
    ("XR1", {"ref": "vtune", "fb": "d1", "out": "ra1", "vbp": "ib"}, "n4", "p2"),
    ("XR2", {"ref": "vtune", "fb": "d2", "out": "ra2", "vbp": "ib"}, "n4", "p2"),
    ("XR3", {"ref": "vtune", "fb": "d3", "out": "ra3", "vbp": "ib"}, "n5", "p2"),
]
PORTS = "inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd vss".split()

# rows, top to bottom: PMOS near the MIMs and vdd, the core in the middle, NMOS at the bottom
ROWS = ["p3", "p1", "p2", "cc", "n4", "n5", "n1", "n2", "n3"]

# ----------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype) and rules used (um). Everything is in nm (integers) below.
# ----------------------------------------------------------------------------------------------
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), npc=(95, 20), licon=(66, 44),
         li=(67, 20), mcon=(67, 44), met1=(68, 20), via=(68, 44), met2=(69, 20), via2=(69, 44),
         met3=(70, 20), via3=(70, 44), met4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20),
         lvtn=(125, 44), met3lbl=(70, 5))


def nm(v):
    """um -> nm, on the 5 nm grid"""
    return int(round(v * 200)) * 5


SD = 290       # source/drain region beside a gate: 60 to the gate + 170 contact + 60 enclosure
CUT = 170      # licon and mcon size
PIN = 260      # met1 pin width (via1 enclosure 55 a side)
TRK = 300      # met2 track width
TRK_PITCH = 600
TRUNK = 400    # met3 trunk width
TRUNK_PITCH = 800
GAP = 700      # diffusion to diffusion (or tap) in a row: implants 125 each side leave 450
PIECE_GAP = 2500   # between well pieces: 500 well margin each side + 1270 n-well spacing + margin
WELL_M = 500   # n-well beyond p-diffusion and n-tap (rule 180)
TAP_W = 450    # tap column width (licon enclosure 140)
TAP_EVERY = 12000  # no diffusion further than this from the previous tap in a row

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bdota")
LI = {k: layout.layer(*v) for k, v in L.items()}
regions = {k: db.Region() for k in ("nwell", "nsdm", "psdm", "lvtn", "npc")}


def box(layer, x1, y1, x2, y2):
    """a rectangle, in nm; implants, wells, lvtn and npc are collected and merged at the end"""
    b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if layer in regions:
        regions[layer].insert(b)
    else:
        top.shapes(LI[layer]).insert(b)


def cut_column(layer, cx, y1, y2, pitch, size=CUT, margin=0):
    """a column of square cuts centred on cx, as many as fit in y1..y2 less margin, centred;
    returns (bottom, top) of the column"""
    span = y2 - y1 - 2 * margin
    n = max(1, (span + pitch - size) // pitch)
    h = n * pitch - (pitch - size)
    y0 = y1 + ((y2 - y1 - h) // 2) // 5 * 5
    for i in range(n):
        box(layer, cx - size // 2, y0 + i * pitch, cx + size // 2, y0 + i * pitch + size)
    return y0, y0 + h


def contact_column(cx, y1, y2, diff_margin=60):
    """licon + li + mcon column over diffusion (or tap) y1..y2; returns the top of the mcons"""
    lb, lt = cut_column("licon", cx, y1, y2, 340, margin=diff_margin)
    mb, mt = cut_column("mcon", cx, y1, y2, 360, margin=diff_margin)
    box("li", cx - 85, min(lb, mb) - 90, cx + 85, max(lt, mt) + 90)
    return mt


def via_stack(x, y, lo, hi):
    """a via between metals lo..hi (1 = met1 .. 4 = met4) at (x, y), with landing pads"""
    for m in range(lo, hi):
        if m == 1:
            box("via", x - 75, y - 75, x + 75, y + 75)
            box("met1", x - 130, y - 160, x + 130, y + 160)
            box("met2", x - 160, y - 150, x + 160, y + 150)
        elif m == 2:
            box("via2", x - 100, y - 100, x + 100, y + 100)
            box("met2", x - 185, y - 150, x + 185, y + 150)
            box("met3", x - 200, y - 200, x + 200, y + 200)
        elif m == 3:
            box("via3", x - 100, y - 100, x + 100, y + 100)
            box("met3", x - 200, y - 200, x + 200, y + 200)
            box("met4", x - 200, y - 200, x + 200, y + 200)


def wire(layer, x1, y1, x2, y2, w):
    """a straight wire of width w from (x1, y1) to (x2, y2), square ends extended by w/2"""
    h = w // 2
    box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def mos(x, yb, kind, W, Lg, nf, d, g, s):
    """one MOS of nf fingers, diffusion from x (left) and yb (bottom); returns (right edge, pins).
    A pin is (x, top y, net): a met1 line from there down to the net's track, drawn later."""
    wf, lg = nm(W / nf), nm(Lg)
    length = nf * lg + (nf + 1) * SD
    box("diff", x, yb, x + length, yb + wf)
    p = kind != "n"
    box("psdm" if p else "nsdm", x - 125, yb - 125, x + length + 125, yb + wf + 125)
    if kind == "pl":
        box("lvtn", x - 250, yb - 250, x + length + 250, yb + wf + 250)
    pins = []
    for j in range(nf + 1):                     # source/drain columns: s, d, s, d ...
        cx = x + SD // 2 + j * (lg + SD)
        top_y = contact_column(cx, yb, yb + wf)
        pins.append((cx, top_y + 60, s if j % 2 == 0 else d))
    for i in range(nf):                         # gates, contacted 450 nm under the diffusion
        gx = x + SD + i * (lg + SD)
        gc = gx + lg // 2
        box("poly", gx, yb - 700, gx + lg, yb + wf + 150)
        box("licon", gc - 85, yb - 620, gc + 85, yb - 450)
        box("npc", gc - 185, yb - 720, gc + 185, yb - 350)
        box("li", gc - 85, yb - 780, gc + 85, yb - 370)
        box("mcon", gc - 85, yb - 620, gc + 85, yb - 450)
        pins.append((gc, yb - 390, g))
    return x + length, pins


def tap(x, yb, h, ntap, net):
    """a contacted tap column (n-tap in a well, p-tap in the substrate); returns (right, pin)"""
    box("tap", x, yb, x + TAP_W, yb + h)
    box("nsdm" if ntap else "psdm", x - 125, yb - 125, x + TAP_W + 125, yb + h + 125)
    top_y = contact_column(x + TAP_W // 2, yb, yb + h, diff_margin=120)
    return x + TAP_W, (x + TAP_W // 2, top_y + 60, net)


# ----------------------------------------------------------------------------------------------
# Expand the table: the three regulation amplifiers get their local nets prefixed.
# ----------------------------------------------------------------------------------------------
devs = [dict(name=r[0], kind=r[1], W=r[2], L=r[3], nf=r[4], d=r[5], g=r[6], s=r[7], b=r[8],
             row=r[9]) for r in DEVICES]
for inst, ports, nrow, prow in RA_INST:
    net = dict(ports, vbpc="vbpc", vbn="vbn", vdd="vdd", vss="vss")
    for r in RA:
        m = {t: net.get(n, inst + "_" + n) for t, n in zip("dgsb", r[5:9])}
        devs.append(dict(name=inst + "." + r[0], kind=r[1], W=r[2], L=r[3], nf=r[4], row=nrow if
                         r[9] == "n" else prow, **m))

# ----------------------------------------------------------------------------------------------
# Place rows: devices left to right, grouped into well pieces (body net, or substrate), taps added.
# ----------------------------------------------------------------------------------------------
rows = {}
for dv in devs:
    rows.setdefault(dv["row"].split("/")[0], []).append(dv)

row_pins, row_right, row_yb, row_tracks = {}, {}, {}, {}
y_next_top = 0
for rname in ROWS:
    items = rows[rname]
    hmax = max(nm(dv["W"] / dv["nf"]) for dv in items)
    htap = max(hmax, 600)
    yb = y_next_top - htap - WELL_M
    pins, x = [], 0
    pieces = []                                  # [(key, well net or None, x0, x1, kind)]
    key = None
    last_tap = None
    for dv in items:
        nwell = dv["kind"] != "n"
        k = (dv["row"], dv["b"] if nwell else "sub")
        if k != key:                             # new well piece (or substrate run): tap first
            if key is not None:
                if x - last_tap > TAP_EVERY // 2:     # close the old piece with a tap
                    x += GAP
                    x, pin = tap(x, yb, htap, pieces[-1][1] is not None, pieces[-1][4])
                    pins.append(pin)
                    last_tap = x
                pieces[-1][3] = x
                x += PIECE_GAP
            key = k
            pieces.append([k, dv["b"] if nwell else None, x, x, dv["b"] if nwell else "vss"])
            x, pin = tap(x, yb, htap, nwell, pieces[-1][4])
            pins.append(pin)
            last_tap = x
        length = nm(dv["nf"] * dv["L"]) + (dv["nf"] + 1) * SD
        if x + GAP + length - last_tap > TAP_EVERY:   # too far from the last tap: one more here
            x += GAP
            x, pin = tap(x, yb, htap, nwell, pieces[-1][4])
            pins.append(pin)
            last_tap = x
        x += GAP
        x, p = mos(x, yb, dv["kind"], dv["W"], dv["L"], dv["nf"],
                   dv["d"], dv["g"], dv["s"])
        pins += p
    if x - last_tap > TAP_EVERY // 2:
        x += GAP
        x, pin = tap(x, yb, htap, pieces[-1][1] is not None, pieces[-1][4])
        pins.append(pin)
    pieces[-1][3] = x
    for k, wnet, x0, x1, _ in pieces:
        if wnet is not None:
            box("nwell", x0 - WELL_M, yb - WELL_M, x1 + WELL_M, yb + htap + WELL_M)
    nets = []
    for px, py, n in sorted(pins):               # tracks in order of first appearance, left to right
        if n not in nets:
            nets.append(n)
    row_tracks[rname] = {n: yb - 1200 - i * TRK_PITCH for i, n in enumerate(nets)}
    row_pins[rname], row_right[rname], row_yb[rname] = pins, x, yb
    y_next_top = yb - 1200 - (len(nets) - 1) * TRK_PITCH - TRK // 2 - 1500

# ----------------------------------------------------------------------------------------------
# Wiring: pins down to tracks (via1), tracks right to trunks (via2), trunks joined per net.
# ----------------------------------------------------------------------------------------------
rows_of = {}
for rname in ROWS:
    for n in row_tracks[rname]:
        rows_of.setdefault(n, []).append(rname)
trunk_nets = [n for n in PORTS] + sorted(n for n in rows_of if len(rows_of[n]) > 1 and n not in PORTS)
x_trunk0 = max(row_right.values()) + 3000
trunk_x = {n: x_trunk0 + i * TRUNK_PITCH for i, n in enumerate(trunk_nets)}
trunk_y = {}
for rname in ROWS:
    tracks = row_tracks[rname]
    xs = {}
    for px, py, n in row_pins[rname]:
        ty = tracks[n]
        wire("met1", px, py, px, ty, PIN)
        via_stack(px, ty, 1, 2)
        xs.setdefault(n, []).append(px)
    for n, ty in tracks.items():
        x1 = min(xs[n])
        x2 = trunk_x[n] if n in trunk_x else max(xs[n])
        wire("met2", x1, ty, x2, ty, TRK)
        if n in trunk_x:
            via_stack(x2, ty, 2, 3)
            trunk_y.setdefault(n, []).append(ty)

# MIM capacitors above the top row; a met3 bar ties their bottom plates to the vss trunk.
y_rows_top = 0
cap = nm(RA_MIM)
y_mim = y_rows_top + 8000
for k, (inst, ports, _, _) in enumerate(RA_INST):
    out = ports["out"]
    x0 = k * (cap + 4000)
    box("capm", x0, y_mim, x0 + cap, y_mim + cap)
    box("met3", x0 - 200, y_mim - 200, x0 + cap + 200, y_mim + cap + 200)       # bottom plate
    box("met4", x0 + 300, y_mim + 300, x0 + cap - 300, y_mim + cap - 300)       # top plate
    for i in range(12):
        for j in range(12):
            vx, vy = x0 + 1000 + i * 2100, y_mim + 1000 + j * 2100
            box("via3", vx, vy, vx + 200, vy + 200)
    # top plate to the out trunk on met4: down, right at a level of its own, down to the trunk
    xs, yh = x0 + cap // 2, y_rows_top + 2000 + k * 1500
    xt = trunk_x[out]
    yt = max(trunk_y[out]) + 1500
    trunk_y[out].append(yt)
    wire("met4", xs, y_mim + 1000, xs, yh, 1000)
    wire("met4", xs, yh, xt, yh, 1000)
    wire("met4", xt, yh, xt, yt, 1000)
    via_stack(xt, yt, 3, 4)
x_bar2 = trunk_x["vss"] + TRUNK // 2
box("met3", -200, y_mim - 200, x_bar2, y_mim + 2000)
trunk_y["vss"].append(y_mim + 1000)

for n in trunk_nets:
    ys = trunk_y[n]
    y1, y2 = min(ys) - 500, max(ys) + 500
    box("met3", trunk_x[n] - TRUNK // 2, y1, trunk_x[n] + TRUNK // 2, y2)
    if n in PORTS:
        top.shapes(LI["met3lbl"]).insert(db.Text(n, db.Trans(trunk_x[n], (y1 + y2) // 2)))

# merged layers: close small gaps (under the layer's spacing) so that no notch is left
for name, close in (("nwell", 600), ("nsdm", 200), ("psdm", 200), ("lvtn", 200), ("npc", 150)):
    r = regions[name].merged().sized(close).sized(-close)
    top.shapes(LI[name]).insert(r)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/bdota.gds")
bb = top.dbbox()
print(f"build/gds/bdota.gds: {len(devs)} devices, {bb.width():.1f} x {bb.height():.1f} um")
