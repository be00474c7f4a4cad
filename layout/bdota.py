"""bdota layout: the body-driven triode OTA of cir/bdota.spice, drawn with klayout.db.

Run: $PYTHON_EXE layout/bdota.py   ->  build/gds/bdota.gds (cell bdota, everything flat in it).

Structure
- Devices stand in rows (ROWS, top to bottom). In a row each device is a horizontal diffusion crossed
  by vertical gates (W up, L across); the fingers of one device share diffusion. Diffusion bottoms
  are aligned in a row. Rows start at the left edge; those in RIGHT end flush with the trunk field.
- The CMFB chain stands in five rows right above the core (pc: cmo diode stacks, m8: sense mirror,
  p3: lvt sense/replica/reference triodes, m9: reference mirror, pv: level-shifter pull-ups and vgf
  diode stacks), so that each of its loop nets joins two neighbouring rows.
- Well pieces: consecutive p-devices of one body net share an n-well piece; an n-device run is a
  substrate piece. Pieces are 2.5 um apart (n-well spacing 1.27 um). A contacted tap ring runs
  round every piece (n-tap to the well's net inside a well, p-tap to vss round the NMOS), so no
  diffusion is more than W/2 + 0.5 um from a tap. Wells of one net in several pieces join by metal.
- Every terminal comes down on a vertical met1 "pin": each source/drain contact column, each gate
  through a poly contact just under the diffusion (on a poly neck; mid-gate, or near one end for the
  gates in GATE_END), and each tap ring from its left side.
- Under each row is a channel of horizontal met2 tracks: one per net that leaves the row, several
  nets that stay in the row share a track where their spans do not overlap (TRACK_FIRST nets
  first, ISOLATE nets with an empty track either side, 1 um pitch in the CMFB rows). A pin ends on
  its net's track with a via1.
- Right of all rows is the trunk field: one vertical met3 trunk per net that leaves its row (or is a
  port); each such track runs right to its trunk and drops a via2 there. The LOCAL nets (the CM
  loop's, the bodies, the regulated drains) get their vertical met3 among their own pins instead: a
  local riser where the tracks to it add least, a trunk pitch from any other riser across the same
  rows. Port labels sit on the trunks and risers (met3, top cell): cmo and vg on theirs.
- The three 3.6 pF compensation capacitors (one per regulation amplifier, each two 1.8 pF squares)
  lie at the bottom left, over the NMOS rows and below them (nothing there uses met3); their bottom
  plates are vss and reach the vss trunk (the leftmost) on a met3 bar; each top plate reaches its
  amplifier's output trunk on met4.

To change a size: edit W, L (and nf, fingers) on the device's line in DEVICES or RA below.
Limits of the drawer: L >= 0.6 um (the gate's pin sits between the source and drain pins), and
W/nf on the 5 nm grid.
"""
import os
import klayout.db as db

# ----------------------------------------------------------------------------------------------
# Device table. kind: n = nfet_01v8, p = pfet_01v8, pl = pfet_01v8_lvt (gets lvtn),
# pd = dummy pfet, every terminal on the net of the well it stands in (a shorted dummy, which LVS
# drops; at vdd inside a body well it would be a forward-biased junction: doc/notes/bdota-layout-dummies.md).
# W and L in um as in cir/bdota.spice; nf fingers of W/nf each (LVS merges them back to W).
# row: the row it stands in; "row/piece" gives it a well piece of its own.
# ----------------------------------------------------------------------------------------------
DEVICES = [
    # name    kind  W     L   nf  d      g      s      b      row
    # core in common centroid: M1 halves outside, M2 halves next, M14/M13 in the middle, each in a
    # well piece of its own body net (bn or bp) between two shorted dummies tied to that net, so every
    # matched device has the same well width, the same well-edge distances and the same poly on both
    # sides (design review L1)
    ("XD1a", "pd",  2,    8,  1, "bn",  "bn",  "bn",  "bn",  "cc/1"),
    ("XM1a", "p",   2,    8,  1, "d1",  "vg",  "vdd", "bn",  "cc/1"),
    ("XD1b", "pd",  2,    8,  1, "bn",  "bn",  "bn",  "bn",  "cc/1"),
    ("XD2a", "pd",  2,    8,  1, "bp",  "bp",  "bp",  "bp",  "cc/2"),
    ("XM2a", "p",   2,    8,  1, "d2",  "vg",  "vdd", "bp",  "cc/2"),
    ("XD2b", "pd",  2,    8,  1, "bp",  "bp",  "bp",  "bp",  "cc/2"),
    ("XD3a", "pd",  2,    8,  1, "bn",  "bn",  "bn",  "bn",  "cc/3"),
    ("XM14", "p",   2,    8,  1, "d3",  "vgf", "vdd", "bn",  "cc/3"),
    ("XD3b", "pd",  2,    8,  1, "bn",  "bn",  "bn",  "bn",  "cc/3"),
    ("XD4a", "pd",  2,    8,  1, "bp",  "bp",  "bp",  "bp",  "cc/4"),
    ("XM13", "p",   2,    8,  1, "d3",  "vgf", "vdd", "bp",  "cc/4"),
    ("XD4b", "pd",  2,    8,  1, "bp",  "bp",  "bp",  "bp",  "cc/4"),
    ("XD5a", "pd",  2,    8,  1, "bp",  "bp",  "bp",  "bp",  "cc/5"),
    ("XM2b", "p",   2,    8,  1, "d2",  "vg",  "vdd", "bp",  "cc/5"),
    ("XD5b", "pd",  2,    8,  1, "bp",  "bp",  "bp",  "bp",  "cc/5"),
    ("XD6a", "pd",  2,    8,  1, "bn",  "bn",  "bn",  "bn",  "cc/6"),
    ("XM1b", "p",   2,    8,  1, "d1",  "vg",  "vdd", "bn",  "cc/6"),
    ("XD6b", "pd",  2,    8,  1, "bn",  "bn",  "bn",  "bn",  "cc/6"),
    # level shifters (body = source = bn, bp) and the lvt cascodes, each in a well of its own
    # source (d1, d2, d3): beside the pair, so they share its bn, bp and d1..d3 tracks
    ("XLn",  "pl",  2,    4,  1, "vss", "inn", "bn",  "bn",  "cc/7"),
    ("XM3",  "pl",  4,    1,  1, "outp", "vc1", "d1", "d1",  "cc/8"),
    ("XM15", "pl",  4,    1,  1, "ncm", "vc3", "d3",  "d3",  "cc/9"),
    ("XM4",  "pl",  4,    1,  1, "outn", "vc2", "d2", "d2",  "cc/10"),
    ("XLp",  "pl",  2,    4,  1, "vss", "inp", "bp",  "bp",  "cc/11"),
    # CMFB, rows pc m8 p3 m9 pv stacked right above the core: every CM-loop net (n28, n29, cmo, vgf,
    # vb) joins two neighbouring rows on a short local riser (doc/notes/bdota-layout-cm-wiring.md).
    # cmo diode stacks (two in series, three stacks); each stack's lower device first, so that the
    # stack's middle node joins two neighbouring pins
    ("XM32b", "p",  0.42, 9,  1, "m32a", "cmo", "vdd", "vdd", "pc"),
    ("XM32a", "p",  0.42, 9,  1, "cmo", "cmo", "m32a", "vdd", "pc"),
    ("XM32d", "p",  0.42, 9,  1, "m32c", "cmo", "vdd", "vdd", "pc"),
    ("XM32c", "p",  0.42, 9,  1, "cmo", "cmo", "m32c", "vdd", "pc"),
    ("XM32f", "p",  0.42, 9,  1, "m32e", "cmo", "vdd", "vdd", "pc"),
    ("XM32e", "p",  0.42, 9,  1, "cmo", "cmo", "m32e", "vdd", "pc"),
    # sense mirror: diode XM28 among its three output units (into cmo); XM34 feeds the vb diode,
    # at the row's end next to the trunk field (its gate, vbn, comes from there)
    ("XM30a", "n",  1.5,  20, 1, "cmo", "n28", "vss", "vss", "m8"),
    ("XM30b", "n",  1.5,  20, 1, "cmo", "n28", "vss", "vss", "m8"),
    ("XM28", "n",   1.5,  20, 1, "n28", "n28", "vss", "vss", "m8"),
    ("XM30c", "n",  1.5,  20, 1, "cmo", "n28", "vss", "vss", "m8"),
    ("XM34", "n",   4,    16, 1, "vb",  "vbn", "vss", "vss", "m8"),
    # CMFB sense, replica and reference triodes with their common-gate devices (lvt, vdd well):
    # replica, reference, then sense, whose gates (outp, outn) face the trunk field
    ("XM22", "pl",  0.5,  16, 1, "s2r", "vcm", "vdd", "vdd", "p3"),
    ("XM23", "pl",  0.5,  16, 1, "s2r", "vcm", "vdd", "vdd", "p3"),
    ("XM27", "pl",  4,    8,  1, "vb",  "vb",  "s2r", "vdd", "p3"),
    ("XM35", "pl",  0.5,  16, 1, "s3r", "vcm", "vdd", "vdd", "p3"),
    ("XM36", "pl",  0.5,  16, 1, "s3r", "vcm", "vdd", "vdd", "p3"),
    ("XM37", "pl",  4,    8,  1, "n29", "vb",  "s3r", "vdd", "p3"),
    ("XM26", "pl",  4,    8,  1, "n28", "vb",  "s1r", "vdd", "p3"),
    ("XM25", "pl",  0.5,  16, 1, "s1r", "outn", "vdd", "vdd", "p3"),
    ("XM24", "pl",  0.5,  16, 1, "s1r", "outp", "vdd", "vdd", "p3"),
    # reference mirror, drawn as the sense mirror one row down and, like it, flush with the trunk field;
    # row m9 has no XM34, so its devices stand one XM34 pitch right of their m8 counterparts (XM29's
    # gate 17.28 um right of XM28's, as this script places them): a horizontal gradient reaches the two
    # mirrors unequally (design review L1)
    ("XM31a", "n",  1.5,  20, 1, "vgf", "n29", "vss", "vss", "m9"),
    ("XM31b", "n",  1.5,  20, 1, "vgf", "n29", "vss", "vss", "m9"),
    ("XM29", "n",   1.5,  20, 1, "n29", "n29", "vss", "vss", "m9"),
    ("XM31c", "n",  1.5,  20, 1, "vgf", "n29", "vss", "vss", "m9"),
    # the level shifters' pull-ups (bp, bn: their riser into the core is short), then the vgf
    # diode stacks, as the cmo stacks, right above the core's CMFF gates (XM13, XM14)
    ("XUp",  "p",   48,   6,  3, "bp",  "ib",  "vdd", "vdd", "pv"),
    ("XUn",  "p",   48,   6,  3, "bn",  "ib",  "vdd", "vdd", "pv"),
    ("XM33b", "p",  0.42, 9,  1, "m33a", "vgf", "vdd", "vdd", "pv"),
    ("XM33a", "p",  0.42, 9,  1, "vgf", "vgf", "m33a", "vdd", "pv"),
    ("XM33d", "p",  0.42, 9,  1, "m33c", "vgf", "vdd", "vdd", "pv"),
    ("XM33c", "p",  0.42, 9,  1, "vgf", "vgf", "m33c", "vdd", "pv"),
    ("XM33f", "p",  0.42, 9,  1, "m33e", "vgf", "vdd", "vdd", "pv"),
    ("XM33e", "p",  0.42, 9,  1, "vgf", "vgf", "m33e", "vdd", "pv"),
    # bias PMOS: the ib diode and its mirrors (vbn feed, vbpc diode); the level shifters' pull-ups
    # XUp, XUn stand in row pv, right above the core that their drains (bp, bn) reach
    ("XB1",  "p",   24,   6,  2, "vbn", "ib",  "vdd", "vdd", "p2"),
    ("XB0",  "p",   92,   6,  5, "ib",  "ib",  "vdd", "vdd", "p2"),
    ("XB4",  "p",   1,    4,  1, "vbpc", "vbpc", "vdd", "vdd", "p2"),
    # bias NMOS and the output sinks' cascodes, right of the third amplifier (RA_FIRST): the cascode
    # drains (outp, outn) at the row's right end, under the core's XM3/XM4 and next to their trunks
    ("XB2",  "n",   8,    16, 1, "vbn", "vbn", "vss", "vss", "n5"),
    ("XB3",  "n",   4,    16, 1, "vbpc", "vbn", "vss", "vss", "n5"),
    ("XM6",  "n",   20,   4,  2, "outn", "ncm", "t2", "vss", "n5"),
    ("XM5",  "n",   20,   4,  2, "outp", "ncm", "t1", "vss", "n5"),
    # outp and outn sink stacks interleaved unit by unit (matched)
    ("XM7c", "n",   9.5,  18, 1, "s1b", "ncm", "vss", "vss", "n1"),
    ("XM8c", "n",   9.5,  18, 1, "s2b", "ncm", "vss", "vss", "n1"),
    ("XM7b", "n",   9.5,  18, 1, "s1a", "ncm", "s1b", "vss", "n1"),
    ("XM8b", "n",   9.5,  18, 1, "s2a", "ncm", "s2b", "vss", "n1"),
    ("XM7a", "n",   9.5,  18, 1, "t1",  "ncm", "s1a", "vss", "n1"),
    ("XM8a", "n",   9.5,  18, 1, "t2",  "ncm", "s2a", "vss", "n1"),
    # CMFF stack (the diode side of the sinks)
    ("XM17c", "n",  9.5,  18, 1, "s3b", "ncm", "vss", "vss", "n2"),
    ("XM17b", "n",  9.5,  18, 1, "s3a", "ncm", "s3b", "vss", "n2"),
    ("XM17a", "n",  9.5,  18, 1, "t3",  "ncm", "s3a", "vss", "n2"),
    ("XM16", "n",   20,   4,  2, "ncm", "ncm", "t3",  "vss", "n2"),
]

# Regulation amplifier bdota_ra (drawn three times, flat): local nets get the instance's prefix.
RA = [
    # name   kind  W    L   nf  d      g      s      b      row ("n" or "p": the instance's rows)
    ("XA0",  "n",  17.5, 16, 1, "tl",  "vbn", "vss", "vss", "n"),
    ("XA1",  "n",  10,  20, 1, "fa",  "ref", "tl",  "vss", "n"),
    ("XA2",  "n",  10,  20, 1, "fb2", "fb",  "tl",  "vss", "n"),
    ("XA9",  "n",  1,   8,  1, "ga",  "ga",  "vss", "vss", "n"),
    ("XA10", "n",  1,   8,  1, "out", "ga",  "vss", "vss", "n"),
    ("XA5",  "p",  36,  6,  2, "fa",  "vbp", "vdd", "vdd", "p"),
    ("XA6",  "p",  36,  6,  2, "fb2", "vbp", "vdd", "vdd", "p"),
    ("XA7",  "p",  4,   1,  1, "ga",  "vbpc", "fa", "vdd", "p"),
    ("XA8",  "p",  4,   1,  1, "out", "vbpc", "fb2", "vdd", "p"),
]
RA_MIM = (30.0, 30.0)  # XCca and XCcb: w, l in um (1.8 pF each); top plate = out, bottom plate = vss
# instance, its port nets (ref fb out vbp; vbpc vbn vdd vss keep their names), its NMOS and PMOS rows
RA_INST = [
    ("XR1", {"ref": "vtune", "fb": "d1", "out": "ra1", "vbp": "ib"}, "n4", "p2"),
    ("XR2", {"ref": "vtune", "fb": "d2", "out": "ra2", "vbp": "ib"}, "n4", "p2"),
    ("XR3", {"ref": "vtune", "fb": "d3", "out": "ra3", "vbp": "ib"}, "n5", "p2"),
]
PORTS = "inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd vss".split()

# rows, top to bottom: bias and amplifier PMOS at the top, the CMFB chain (pc m8 p3 m9 pv) right
# above the core, the core, then NMOS at the bottom (under the MIMs)
ROWS = ["p2", "pc", "m8", "p3", "m9", "pv", "cc", "n5", "n4", "n1", "n2"]
CM_ROWS = {"pc", "m8", "p3", "m9", "pv"}
# rows drawn flush right, against the trunk field (the others start at the left edge)
RIGHT = {"pc", "m8", "m9", "pv", "n5"}
# rows where the regulation amplifier's devices come before the table's
RA_FIRST = {"n5"}
# nets joined on a local riser (met3 at the nets' own pins, not in the trunk field): the CM loop's.
# cmo and vg are ports, labelled on their riser.
# The bodies (bn, bp) and the regulated drains (d1..d3, down to their amplifiers) too: they load
# the loop less on short risers.
LOCAL = ["n28", "n29", "cmo", "vgf", "vb", "vg", "bn", "bp", "d1", "d2", "d3"]
# gates contacted near one end ("l" or "r") instead of the middle, so that a net's gate pins come
# closer together: the mirrors' and the diode stacks' ends that face their row's other pins
GATE_END = {"XM30a": "r", "XM30b": "l", "XM28": "l", "XM30c": "l",
            "XM31a": "r", "XM31b": "l", "XM29": "l", "XM31c": "l",
            "XM32b": "r", "XM33b": "r", "XM1a": "r", "XM1b": "l"}
# tracks taken first, in this order, in a row's channel: the mirror's gate track outermost (next
# to the row), vss between it and the drains' track (cmo, vgf), which it shields from the gates
TRACK_FIRST = {"m8": ["n28", "vss"], "m9": ["n29", "vss"]}
# nets whose track in a channel of 0.5 um pitch gets an empty track either side (less coupling):
# vg, the gates of three OTAs on the cmo node of one in the biquad
ISOLATE = {"vg"}

# ----------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype) and the dimensions used. Everything below is in nm (integers).
# ----------------------------------------------------------------------------------------------
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), npc=(95, 20), licon=(66, 44),
         li=(67, 20), mcon=(67, 44), met1=(68, 20), via=(68, 44), met2=(69, 20), via2=(69, 44),
         met3=(70, 20), via3=(70, 44), met4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20),
         lvtn=(125, 44), met3lbl=(70, 5))


def nm(v):
    """um -> nm, on the 5 nm grid"""
    return int(round(v * 200)) * 5


SD = 290           # source/drain region beside a gate: 60 to the gate + 170 contact + 60 to the end
CUT = 170          # licon and mcon size
PIN = 260          # met1 pin width (via1 enclosure 55 a side)
TRK = 300          # met2 track width
TRK_PITCH = 500
TRK_PITCH_CM = 1000   # in the CMFB rows' channels: less coupling between the CM loop's nets
TRUNK = 400        # met3 trunk width (via2 enclosure 100 a side)
TRUNK_PITCH = 700
GAP = 700          # diffusion to diffusion (or tap) in a row: implants 125 each side leave 450
PIECE_GAP = 2500   # between pieces: 500 of well each side + 1270 n-well spacing + margin
WELL_M = 500       # n-well beyond p-diffusion and n-tap (rule 180)
TAP_W = 450        # tap column width and tap bar height (licon enclosure 140)
RING_GAP = 500     # tap ring to diffusion (poly end cap 150 above) and to the gate contacts below

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bdota")
LI = {k: layout.layer(*v) for k, v in L.items()}
regions = {k: db.Region() for k in ("nwell", "nsdm", "psdm", "lvtn", "npc")}
drawing = [True]     # False while a row is only measured


def box(layer, x1, y1, x2, y2):
    """a rectangle, in nm; wells, implants, lvtn and npc are collected and merged at the end"""
    if not drawing[0]:
        return
    b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if layer in regions:
        regions[layer].insert(b)
    else:
        top.shapes(LI[layer]).insert(b)


def cut_row(layer, c, a1, a2, pitch, margin, vertical=True):
    """square cuts (CUT) centred on line c, as many as fit in a1..a2 less margin, centred;
    vertical: a column at x = c, else a row at y = c. Returns the span (first, last edge)."""
    n = max(1, (a2 - a1 - 2 * margin + pitch - CUT) // pitch)
    h = n * pitch - (pitch - CUT)
    a0 = a1 + ((a2 - a1 - h) // 2) // 5 * 5
    for i in range(n):
        lo = a0 + i * pitch
        if vertical:
            box(layer, c - CUT // 2, lo, c + CUT // 2, lo + CUT)
        else:
            box(layer, lo, c - CUT // 2, lo + CUT, c + CUT // 2)
    return a0, a0 + h


def contact_column(cx, y1, y2, margin=60):
    """licon + li + mcon column over diffusion or tap from y1 to y2; returns the top of the mcons"""
    lb, lt = cut_row("licon", cx, y1, y2, 340, margin)
    mb, mt = cut_row("mcon", cx, y1, y2, 360, margin)
    box("li", cx - 85, min(lb, mb) - 90, cx + 85, max(lt, mt) + 90)
    return mt


def via_stack(x, y, lo, hi):
    """vias from metal lo up to metal hi (1 = met1 .. 4 = met4) at (x, y), with landing pads"""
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
    """a straight wire of width w from (x1, y1) to (x2, y2), ends extended by w/2"""
    h = w // 2
    box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def mos_length(dv):
    return dv["nf"] * nm(dv["L"]) + (dv["nf"] + 1) * SD


def mos(x, yb, dv):
    """one MOS of nf fingers, diffusion from x (left) and yb (bottom); returns (right edge, pins).
    A pin is (x, top y, net): a met1 line from there down to the net's track, drawn later."""
    wf, lg, nf = nm(dv["W"] / dv["nf"]), nm(dv["L"]), dv["nf"]
    right = x + mos_length(dv)
    box("diff", x, yb, right, yb + wf)
    box("nsdm" if dv["kind"] == "n" else "psdm", x - 125, yb - 125, right + 125, yb + wf + 125)
    if dv["kind"] == "pl":
        box("lvtn", x - 250, yb - 250, right + 250, yb + wf + 250)
    pins = []
    for j in range(nf + 1):                     # source/drain columns: s, d, s, d ...
        cx = x + SD // 2 + j * (lg + SD)
        pins.append((cx, contact_column(cx, yb, yb + wf) + 60, dv["d"] if j % 2 else dv["s"]))
    for i in range(nf):                         # gates, contacted 450 nm under the diffusion
        gx = x + SD + i * (lg + SD)
        gc = {"l": gx + 300, "r": gx + lg - 300}.get(GATE_END.get(dv["name"]), gx + lg // 2)
        box("poly", gx, yb - 150, gx + lg, yb + wf + 150)         # gate with its end caps
        box("poly", gc - 185, yb - 700, gc + 185, yb - 150)       # neck down to its contact
        box("licon", gc - 85, yb - 620, gc + 85, yb - 450)
        box("npc", gc - 185, yb - 720, gc + 185, yb - 350)
        box("li", gc - 85, yb - 780, gc + 85, yb - 370)
        box("mcon", gc - 85, yb - 620, gc + 85, yb - 450)
        pins.append((gc, yb - 390, dv["g"]))
    return right, pins


def tap_ring(x0, x1, ybot, ytop, ntap, net):
    """a contacted tap ring (n-tap in a well, p-tap in the substrate) with its outer edge on
    x0..x1, ybot..ytop; the left column carries mcons and the pin; returns the pin"""
    imp = "nsdm" if ntap else "psdm"
    for bx0, by0, bx1, by1 in ((x0, ybot, x0 + TAP_W, ytop), (x1 - TAP_W, ybot, x1, ytop),
                               (x0, ybot, x1, ybot + TAP_W), (x0, ytop - TAP_W, x1, ytop)):
        box("tap", bx0, by0, bx1, by1)
        box(imp, bx0 - 125, by0 - 125, bx1 + 125, by1 + 125)
    for yc in (ybot + TAP_W // 2, ytop - TAP_W // 2):           # bars: licons, li
        cut_row("licon", yc, x0 + TAP_W + 100, x1 - TAP_W - 100, 500, 140, vertical=False)
        box("li", x0 + 140, yc - 125, x1 - 140, yc + 125)
    rx = x1 - TAP_W // 2                                         # right column: licons, li
    lb, lt = cut_row("licon", rx, ybot, ytop, 340, 120)
    box("li", rx - 85, lb - 90, rx + 85, lt + 90)
    cx = x0 + TAP_W // 2                                         # left column, with the pin
    return (cx, contact_column(cx, ybot, ytop, margin=120) + 60, net)


# ----------------------------------------------------------------------------------------------
# Expand the table: the three regulation amplifiers, their local nets prefixed by the instance.
# ----------------------------------------------------------------------------------------------
devs = [dict(zip(("name", "kind", "W", "L", "nf", "d", "g", "s", "b", "row"), r)) for r in DEVICES]
for inst, ports, nrow, prow in RA_INST:
    net = dict(ports, vbpc="vbpc", vbn="vbn", vdd="vdd", vss="vss")
    for r in RA:
        d = dict(zip(("name", "kind", "W", "L", "nf", "d", "g", "s", "b", "row"), r))
        d.update({t: net.get(d[t], inst + "_" + d[t]) for t in "dgsb"})
        d.update(name=inst + "." + d["name"], row=nrow if r[9] == "n" else prow)
        devs.append(d)

# ----------------------------------------------------------------------------------------------
# Place the rows: pieces left to right (a tap ring round the piece's devices, its well); then the
# channel's tracks under the row.
# ----------------------------------------------------------------------------------------------
rows = {}
for dv in sorted(devs, key=lambda d: not ("." in d["name"] and d["row"] in RA_FIRST)):
    piece = (dv["row"], dv["b"] if dv["kind"] != "n" else "sub")
    row = rows.setdefault(dv["row"].split("/")[0], [])
    if not row or row[-1][0] != piece:
        row.append((piece, []))
    row[-1][1].append(dv)


row_x0 = {}


def place_row(rname, yb):
    """draw a row with its diffusion bottom at yb, from x = row_x0: per piece a tap ring round its
    devices, and the well; returns (pins, right edge)"""
    hmax = max(nm(dv["W"] / dv["nf"]) for _, ds in rows[rname] for dv in ds)
    ytop = yb + hmax + RING_GAP + TAP_W              # ring: top bar over the diffusion,
    ybot = yb - 700 - RING_GAP - TAP_W               # bottom bar under the gate contacts
    pins, x = [], row_x0.get(rname, 0)
    for (_, body), ds in rows[rname]:
        x0 = x
        x += TAP_W
        for dv in ds:
            x, p = mos(x + GAP, yb, dv)
            pins += p
        x += GAP + TAP_W
        well = body != "sub"
        pins.append(tap_ring(x0, x, ybot, ytop, well, body if well else "vss"))
        if well:
            box("nwell", x0 - WELL_M, ybot - WELL_M, x + WELL_M, ytop + WELL_M)
        x += PIECE_GAP
    return pins, x - PIECE_GAP


# first, measure the rows (nothing drawn), then again with the rows in RIGHT moved flush right:
# each net's pins along its row
drawing[0] = False
row_right = {rname: place_row(rname, 0)[1] for rname in ROWS}
for rname in RIGHT:
    row_x0[rname] = max(row_right.values()) - row_right[rname]
row_pinx, row_span = {}, {}
for rname in ROWS:
    pins, row_right[rname] = place_row(rname, 0)
    px = row_pinx[rname] = {}
    for x, _, n in pins:
        px.setdefault(n, []).append(x)
    row_span[rname] = {n: (min(v), max(v)) for n, v in px.items()}
drawing[0] = True

rows_of = {}
for rname in ROWS:
    for n in row_span[rname]:
        rows_of.setdefault(n, []).append(rname)
# trunks: vss first (leftmost: the MIM bar reaches it without crossing another trunk), then the
# outputs (their pins sit at the right end of their rows), the other ports, then the nets that join
# rows; the LOCAL nets instead get a riser at their pins
trunk_nets = ["vss", "outp", "outn"] + [n for n in PORTS if n not in ("vss", "outp", "outn")
                                        and n not in LOCAL] + \
    sorted(n for n in rows_of if len(rows_of[n]) > 1 and n not in PORTS and n not in LOCAL)
x_trunk0 = max(row_right.values()) + 3000
trunk_x = {n: x_trunk0 + i * TRUNK_PITCH for i, n in enumerate(trunk_nets)}


def riser_x(n):
    """x of a local riser: where the tracks to it add least to the pins' spans (ties: nearest the
    middle of those places); not over a pin (no via2 on a via1), and a trunk pitch from the risers
    placed before it whose rows overlap"""
    spans = [row_span[r][n] for r in rows_of[n]]
    pinx = sorted({x for r in rows_of[n] for x in row_pinx[r][n]})
    cand = sorted({(a + b) // 2 // 5 * 5 for a, b in zip(pinx, pinx[1:])} | set(pinx))
    cost = {x: sum(max(0, a - x) + max(0, x - b) for a, b in spans) for x in cand}
    best = min(cost.values())
    good = [x for x in cand if cost[x] == best]
    mid = (good[0] + good[-1]) // 2
    ri = [ROWS.index(r) for r in rows_of[n]]
    lo, hi = min(ri), max(ri)
    for x in sorted(cand, key=lambda x: (cost[x], abs(x - mid))):
        if any(abs(x - p) < 700 for p in pinx):
            continue
        if all(abs(x - trunk_x[m]) >= TRUNK_PITCH or hi < rlo or lo > rhi
               for m, (rlo, rhi) in riser_rows.items()):
            return x
    raise SystemExit(f"no place for the riser of {n}")


riser_rows = {}
for n in LOCAL:
    trunk_nets.append(n)
    trunk_x[n] = riser_x(n)
    riser_rows[n] = (min(ROWS.index(r) for r in rows_of[n]), max(ROWS.index(r) for r in rows_of[n]))

# then draw them top down, each channel with its tracks: nets in order of their leftmost pin; a
# net that stays in the row shares a track with one that ends 1 um before it starts
y_top = 0
row_pins, row_tracks = {}, {}
for rname in ROWS:
    hmax = max(nm(dv["W"] / dv["nf"]) for _, ds in rows[rname] for dv in ds)
    yb = y_top - WELL_M - TAP_W - RING_GAP - hmax
    row_pins[rname], _ = place_row(rname, yb)
    span = row_span[rname]
    ends, track_of = [], {}
    first = TRACK_FIRST.get(rname, [])
    for n in first + sorted((n for n in span if n not in first), key=lambda n: span[n][0]):
        a, b = span[n]
        if n in trunk_x:
            a, b = min(a, trunk_x[n]), max(b, trunk_x[n])
        if n in first:
            ends.append(float("inf"))
            track_of[n] = len(ends) - 1
            continue
        if n in ISOLATE and rname not in CM_ROWS:
            ends += [float("inf")] * 3 if ends else [float("inf")] * 2
            track_of[n] = len(ends) - 2
            continue
        for i, e in enumerate(ends):
            if e + 1000 < a:
                ends[i], track_of[n] = b, i
                break
        else:
            ends.append(b)
            track_of[n] = len(ends) - 1
    y0 = yb - 700 - RING_GAP - TAP_W - WELL_M - 400      # first track, under the ring and well
    pitch = TRK_PITCH_CM if rname in CM_ROWS else TRK_PITCH
    row_tracks[rname] = {n: y0 - i * pitch for n, i in track_of.items()}
    y_top = y0 - (len(ends) - 1) * pitch - TRK // 2 - 1500
y_bottom = y_top

# ----------------------------------------------------------------------------------------------
# Wiring: pins down to tracks (via1), tracks right to trunks (via2), trunks joined per net.
# ----------------------------------------------------------------------------------------------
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
        x2 = trunk_x[n] if n in trunk_x else max(xs[n])
        wire("met2", min(xs[n]), ty, x2, ty, TRK)
        wire("met2", min(xs[n]), ty, max(xs[n]), ty, TRK)     # a local riser may stand among pins
        if n in trunk_x:
            via_stack(x2, ty, 2, 3)
            trunk_y.setdefault(n, []).append(ty)

# MIM capacitors: each amplifier's compensation is two capm squares of w x l (XCca, XCcb in the
# netlist), one over the bottom rows and one 2 um below it, under the block, on one met3 bottom plate
# 0.2 um larger and under one met4 top plate, each square on a via3 grid; a met3 bar joins the bottom
# plates to the vss trunk; each top plate goes up on met4 to a level of its own, then right to its
# output trunk (via3).
cw, cl = nm(RA_MIM[0]), nm(RA_MIM[1])
MIM_GAP = 2000                                         # capm to capm: 0.84 um or more
y_mim = y_bottom + 2000
y_mim2 = y_mim - cl - MIM_GAP                          # below: the core's risers come down to the first
for k, (inst, ports, _, _) in enumerate(RA_INST):
    out = ports["out"]
    x0 = 2000 + k * (cw + 2500)
    box("met3", x0 - 200, y_mim2 - 200, x0 + cw + 200, y_mim + cl + 200)
    box("met4", x0 + 300, y_mim2 + 300, x0 + cw - 300, y_mim + cl - 300)
    for yc in (y_mim, y_mim2):
        box("capm", x0, yc, x0 + cw, yc + cl)
        for i in range((cw - 1700) // 2100 + 1):       # via3 grid, 0.5 um or more inside
            for j in range((cl - 1700) // 2100 + 1):
                vx, vy = x0 + 1000 + i * 2100, yc + 1000 + j * 2100
                box("via3", vx, vy, vx + 200, vy + 200)
    # the leftmost capacitor's strap runs highest, so that no strap crosses another
    xs, yh = x0 + cw // 2, y_mim + cl + 2000 + (len(RA_INST) - 1 - k) * 2000
    wire("met4", xs, y_mim + cl - 1000, xs, yh, 1000)
    wire("met4", xs, yh, trunk_x[out], yh, 1000)
    via_stack(trunk_x[out], yh, 3, 4)
    trunk_y[out].append(yh)
box("met3", 1800, y_mim - 200, trunk_x["vss"], y_mim + 1500)
trunk_y["vss"].append(y_mim + 700)
# no local riser comes within 1.4 um of a MIM (capm and its plate keep 1.34 um from other met3)
mim = db.Box(2000 - 1600, y_mim2 - 1600, 2000 + len(RA_INST) * (cw + 2500) - 900, y_mim + cl + 1600)
for n in LOCAL:
    r = db.Box(trunk_x[n] - TRUNK // 2, min(trunk_y[n]) - 500,
               trunk_x[n] + TRUNK // 2, max(trunk_y[n]) + 500)
    assert not r.overlaps(mim), f"the riser of {n} meets a MIM capacitor"

for n in trunk_nets:
    ys = trunk_y[n]
    y1, y2 = min(ys) - 500, max(ys) + 500
    box("met3", trunk_x[n] - TRUNK // 2, y1, trunk_x[n] + TRUNK // 2, y2)
    if n in PORTS:
        top.shapes(LI["met3lbl"]).insert(db.Text(n, db.Trans(trunk_x[n], (y1 + y2) // 2)))

# merged layers: close gaps under each layer's spacing so that no notch is left
for name, close in (("nwell", 600), ("nsdm", 200), ("psdm", 200), ("lvtn", 200), ("npc", 150)):
    top.shapes(LI[name]).insert(regions[name].merged().sized(close).sized(-close))

os.makedirs("build/gds", exist_ok=True)
opts = db.SaveLayoutOptions()
opts.gds2_write_timestamps = False     # the same script gives the same bytes: a run's inputs can be checked
layout.write("build/gds/bdota.gds", opts)
bb = top.dbbox()
print(f"build/gds/bdota.gds: {len(devs)} devices, {bb.width():.1f} x {bb.height():.1f} um")
for rname in ROWS:
    ntracks = len(set(row_tracks[rname].values()))
    print(f"  row {rname}: {row_right[rname] / 1000:.1f} um long, {ntracks} tracks")
