"""The model bench's arithmetic: reads what its decks wrote and gives the model's parameters and the
channel's cutoff (Cirtri architecture, Model; model/README.md names every parameter).

Standard library only. Every reader refuses a missing, empty, short or garbled input with
ExtractError, so that a bench whose simulation went wrong fails instead of printing a figure.
"""
import math
import re


class ExtractError(Exception):
    """An input that can't give its figure."""


DB3 = 3.0  # fc: where the gain falls 3 dB below its value at 1 kHz (bench/lib/fc10k.spice)


def read_table(path, columns, min_rows=2):
    """Rows of `columns` finite numbers from an ngspice wrdata file (or any whitespace table)."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise ExtractError(f"{path}: cannot read it ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise ExtractError(f"{path}:{number}: {len(words)} columns, not {columns}: {line.strip()[:60]}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ExtractError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise ExtractError(f"{path}:{number}: not a finite number: {line.strip()[:60]}")
        rows.append(row)
    if len(rows) < min_rows:
        raise ExtractError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    return rows


def read_values(text, names, where):
    """{name: value} of lines 'name = number' in a log, for every name asked (each must be there once
    with a finite value)."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        if match[1] in names:
            if match[1] in found:
                raise ExtractError(f"{where}: {match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ExtractError(f"{where}: {match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(found[match[1]]):
                raise ExtractError(f"{where}: {match[1]} = {match[2]} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractError(f"{where}: {', '.join(missing)} not printed")
    return found


def _db(re_part, im_part):
    magnitude = math.hypot(re_part, im_part)
    if magnitude <= 0:
        raise ExtractError("a gain of zero")
    return 20 * math.log10(magnitude)


def _crossing(points, level, falling, where):
    """The first frequency where (f, dB) points cross level (falling or rising), linear in log f."""
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if (g0 > level >= g1) if falling else (g0 < level <= g1):
            return math.exp(math.log(f0) + (level - g0) / (g1 - g0) * (math.log(f1) - math.log(f0)))
    raise ExtractError(f"{where}: the gain does not cross {level:.3f} dB {'falling' if falling else 'rising'}")


def _ascending(rows, where):
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])) or rows[0][0] <= 0:
        raise ExtractError(f"{where}: frequencies not positive and ascending")


def fc_from_ac(rows, where="ac table"):
    """fc of (f, re, im) rows that start at 1 kHz: 3 dB below the 1 kHz gain (as fc10k.spice)."""
    _ascending(rows, where)
    if abs(rows[0][0] / 1e3 - 1) > 1e-6:
        raise ExtractError(f"{where}: the table starts at {rows[0][0]:g} Hz, not 1 kHz")
    points = [(f, _db(re_part, im_part)) for f, re_part, im_part in rows]
    return _crossing(points, points[0][1] - DB3, True, where)


def gain_at(rows, frequency, where="ac table"):
    """|gain| at a frequency of (f, re, im) rows, linear in log f between points (dB)."""
    _ascending(rows, where)
    points = [(f, _db(re_part, im_part)) for f, re_part, im_part in rows]
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if f0 <= frequency <= f1:
            db = g0 + (g1 - g0) * (math.log(frequency) - math.log(f0)) / (math.log(f1) - math.log(f0))
            return 10 ** (db / 20)
    raise ExtractError(f"{where}: {frequency:g} Hz lies outside the table")


def preamp_from_ac(rows, where="preamplifier table"):
    """a0, fhp, flp of a0 s/(s + wh)/(1 + s/wl) from (f, re, im) rows around 1 kHz: the high-pass and
    low-pass corners where the gain is 3.01 dB under a0, a0 such that the form gives the table's gain
    at 1 kHz (three passes: each corner moves a0 by a few parts in a million)."""
    g1k = gain_at(rows, 1e3, where)
    points = [(f, _db(re_part, im_part)) for f, re_part, im_part in rows]
    below = [p for p in points if p[0] <= 1e3]
    above = [p for p in points if p[0] >= 1e3]
    if len(below) < 2 or len(above) < 2:
        raise ExtractError(f"{where}: the table must reach below and above 1 kHz")
    a0 = g1k
    for _ in range(3):
        level = 20 * math.log10(a0 / math.sqrt(2))
        fhp = _crossing(below[::-1], level, True, where + " (high-pass)")
        flp = _crossing(above, level, True, where + " (low-pass)")
        a0 = g1k * math.sqrt(1 + (fhp / 1e3) ** 2) * math.sqrt(1 + (1e3 / flp) ** 2)
    return a0, fhp, flp


def _on_sine(curve, amplitude, where):
    """y(A sin(phi)) at 4096 phases over a period, y taken between the curve's points (x ascending, two
    of them beyond +-amplitude on each side) on the cubic through the four nearest (Lagrange)."""
    xs = [x for x, _ in curve]
    ys = [y for _, y in curve]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ExtractError(f"{where}: the input voltages are not ascending")
    if len(xs) < 6 or xs[1] > -amplitude or xs[-2] < amplitude:
        raise ExtractError(f"{where}: spans {xs[0]:g} to {xs[-1]:g} V in {len(xs)} points, not two beyond +-{amplitude:g} V")
    n = 4096
    out = []
    for k in range(n):
        phi = 2 * math.pi * k / n
        x = amplitude * math.sin(phi)
        lo, hi = 0, len(xs) - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if xs[mid] <= x:
                lo = mid
            else:
                hi = mid
        first = min(max(lo - 1, 0), len(xs) - 4)
        y = 0.0
        for i in range(first, first + 4):
            term = ys[i]
            for j in range(first, first + 4):
                if j != i:
                    term *= (x - xs[j]) / (xs[i] - xs[j])
            y += term
        out.append((phi, y))
    return out


def _coefficient(samples, harmonic, sine=True):
    """2/N sum y sin(h phi) (or cos) of (phi, y) samples over a period."""
    trig = math.sin if sine else math.cos
    return sum(2 * y * trig(harmonic * phi) for phi, y in samples) / len(samples)


def harmonic_c3(curve, amplitude=0.25, where="transfer curve"):
    """The cubic coefficient c3 of y = g (x + c3 x^3) that gives the curve's own third harmonic at a
    peak input `amplitude`: with b1, b3 the sine coefficients of y(A sin(phi)),
    c3 = -4 b3 / (A^2 (b1 + 3 b3)). Between the curve's points (x ascending, two of them beyond
    +-amplitude on each side) y is taken on the cubic through the four nearest (Lagrange). Returns
    c3 and |b3/b1|."""
    samples = _on_sine(curve, amplitude, where)
    b1 = _coefficient(samples, 1)
    b3 = _coefficient(samples, 3)
    if b1 == 0 or b1 + 3 * b3 == 0:
        raise ExtractError(f"{where}: no fundamental")
    return -4 * b3 / (amplitude ** 2 * (b1 + 3 * b3)), abs(b3 / b1)


def cm_gain_slope(curve_p, curve_m, curve_0, delta=0.02, amplitude=0.25, where="transfer curves"):
    """kc of gm (1 + kc xc): the relative change of the transfer curve's fundamental at a peak input
    `amplitude` per volt of the inputs' common mode xc, from the curves at xc = +delta, -delta and 0:
    kc = (b1(+delta) - b1(-delta)) / (2 delta b1(0))."""
    b1 = [_coefficient(_on_sine(c, amplitude, f"{where} ({name})"), 1)
          for c, name in ((curve_p, "+"), (curve_m, "-"), (curve_0, "0"))]
    if b1[2] == 0:
        raise ExtractError(f"{where}: no fundamental")
    return (b1[0] - b1[1]) / (2 * delta * b1[2])


def cmfb_square(cmo_curve, cmo0, slope, span=0.2, where="CMFB curve"):
    """kq of e = kq vdo^2: the outputs' common-mode error e at which the OTA's CMFB balances a
    differential output vdo. At each vdo of the curve (v(cmo) against vdo, outputs' common mode at
    vcm) e = -(v(cmo) - cmo0)/slope, slope = d v(cmo)/d(outputs' common mode); kq is the least-squares
    fit of e = kq vdo^2 over the points with 0 < |vdo| <= span, kq = sum(e vdo^2)/sum(vdo^4).
    span is 0.2 V, not the test level's 0.25: at vt_hi (tt, extracted bdota) v(cmo) leaves the square
    law from |vdo| = 0.225 V on, by a jump (note model-thd-gap)."""
    if slope == 0:
        raise ExtractError(f"{where}: v(cmo) does not move with the outputs' common mode")
    points = [(x, -(y - cmo0) / slope) for x, y in cmo_curve if 1e-9 < abs(x) <= span + 1e-9]
    if len([x for x, _ in points if x > 0]) < 3 or len([x for x, _ in points if x < 0]) < 3:
        raise ExtractError(f"{where}: fewer than three points a side within +-{span:g} V")
    return sum(e * x * x for x, e in points) / sum(x ** 4 for x, _ in points)


def theta_from_c3(c3, k, v0, where="theta"):
    """theta of a3 = sgn(theta) theta^2 K^2 / (4 (1 + theta V0)^2) = c3 (Zhang and El-Masry, eq. 6 form):
    eta = sgn(c3) 2 sqrt|c3| / K = theta/(1 + theta V0), theta = eta / (1 - eta V0)."""
    if k <= 0:
        raise ExtractError(f"{where}: K = {k:g} is not positive")
    eta = math.copysign(2 * math.sqrt(abs(c3)) / k, c3)
    if eta * v0 >= 1:
        raise ExtractError(f"{where}: c3 = {c3:g} needs theta V0 beyond any real theta (eta V0 = {eta * v0:.3f})")
    return eta / (1 - eta * v0)


def a3_of(theta, k, v0):
    """The model's cubic coefficient (model/cirtri.sv)."""
    return math.copysign(1.0, theta) * theta ** 2 * k ** 2 / (4 * (1 + theta * v0) ** 2)


def fit_noise(rows, where="noise table"):
    """sw, kf of S(f) = sw + kf/f fitted to (f, density in V/rtHz) rows: least squares on the relative
    error (S_fit/S - 1), which is linear in (sw, kf). Returns sw, kf and the worst relative error."""
    _ascending(rows, where)
    a11 = a12 = a22 = b1 = b2 = 0.0
    for f, d in rows:
        s = d * d
        if s <= 0:
            raise ExtractError(f"{where}: a density of zero at {f:g} Hz")
        u, v = 1 / s, 1 / (f * s)
        a11 += u * u
        a12 += u * v
        a22 += v * v
        b1 += u
        b2 += v
    det = a11 * a22 - a12 * a12
    if det <= 0:
        raise ExtractError(f"{where}: too few distinct frequencies to fit")
    sw = (b1 * a22 - b2 * a12) / det
    kf = (a11 * b2 - a12 * b1) / det
    if sw < 0 or kf < 0:
        raise ExtractError(f"{where}: the fit gives sw = {sw:g}, kf = {kf:g}; a part is negative")
    worst = max(abs((sw + kf / f) / (d * d) - 1) for f, d in rows)
    return sw, kf, worst


def integrate_density(rows, f_lo=10.0, f_hi=10e3):
    """rms (V) of (f, density V/rtHz) rows over f_lo..f_hi, trapezoids in f on the power density."""
    total = 0.0
    for (f0, d0), (f1, d1) in zip(rows, rows[1:]):
        a, b = max(f0, f_lo), min(f1, f_hi)
        if b > a:
            total += (d0 * d0 + d1 * d1) / 2 * (b - a)
    return math.sqrt(total)


def two_port(yin_rows, yout_rows, where="two-port tables"):
    """The OTA's two-port against frequency from the bdota deck's tables (f, y21, y11) and
    (f, y22, y12), complex, in differential voltages. Returns a function of f giving
    {gm, cgm, cin, go, cout, c12} there (y21 = gm + s cgm, y11 = s cin, y22 = go + s cout, y12 = s c12),
    each linear in log f between the table's points."""
    if len(yin_rows) != len(yout_rows) or len(yin_rows) < 2:
        raise ExtractError(f"{where}: the two tables differ in length or are too short")
    table = []
    for a, b in zip(yin_rows, yout_rows):
        f = a[0]
        if not (a[3] == f and b[0] == f and b[3] == f):
            raise ExtractError(f"{where}: the frequencies of the two tables differ at {f:g} Hz")
        w = 2 * math.pi * f
        table.append((f, {"gm": a[1], "cgm": a[2] / w, "cin": a[5] / w, "go": b[1], "cout": b[2] / w,
                          "c12": b[5] / w}))
    _ascending([[f] for f, _ in table], where)

    def at(frequency):
        if not table[0][0] <= frequency <= table[-1][0]:
            raise ExtractError(f"{where}: {frequency:g} Hz lies outside {table[0][0]:g}..{table[-1][0]:g} Hz")
        for (f0, p0), (f1, p1) in zip(table, table[1:]):
            if f0 <= frequency <= f1:
                t = (math.log(frequency) - math.log(f0)) / (math.log(f1) - math.log(f0))
                return {name: p0[name] + t * (p1[name] - p0[name]) for name in p0}
        raise ExtractError(f"{where}: {frequency:g} Hz not found")
    return at


def channel_h(f, p):
    """The model's continuous equations (model/cirtri.sv's header) at one vt: vo/vd at f. p holds the
    scalars (a0, fhp, flp, n_c1, c1_unit, cw_n1, n_c2, c2_unit, c_adc, cw_out) and one vt's gm, cgm,
    go, cin, cout, c12."""
    s = 2j * math.pi * f
    hpa = p["a0"] * s / (s + 2 * math.pi * p["fhp"]) / (1 + s / (2 * math.pi * p["flp"]))
    c1e = p["n_c1"] * p["c1_unit"] + p["cw_n1"] + 3 * p["cout"] + 2 * p["cin"]
    c2e = p["n_c2"] * p["c2_unit"] + p["c_adc"] + p["cw_out"] + p["cout"] + p["cin"]
    gm, cgm, go, c12 = p["gm"], p["cgm"], p["go"], p["c12"]
    # (s M - A) (v1, vo) = (gm + s cgm) vpa
    p11 = s * (c1e + cgm - c12) + gm + 3 * go
    p12 = s * (cgm + c12) + gm
    p21 = -s * (cgm + c12) - gm
    p22 = s * c2e + go
    return -p21 * (gm + s * cgm) * hpa / (p11 * p22 - p12 * p21)


def fc_equations(p):
    """fc of channel_h: 3 dB below the gain at 1 kHz (bisection on log f, 100 Hz to 10 MHz)."""
    target = abs(channel_h(1e3, p)) * 10 ** (-DB3 / 20)
    lo, hi = 1e2, 1e7
    if not abs(channel_h(lo, p)) > target > abs(channel_h(hi, p)):
        raise ExtractError("the equations' gain does not cross 3 dB below its 1 kHz value in 100 Hz..10 MHz")
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if abs(channel_h(mid, p)) > target:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def at_own_fc(two_port_at, scalars, start=1e4, where="two-port"):
    """The two-port taken at the model's own fc: start at `start`, take the two-port there, find the
    equations' fc with it, and repeat until fc moves by under 1e-6. Returns (the two-port, fc)."""
    f = start
    for _ in range(20):
        values = two_port_at(f)
        fc = fc_equations(dict(scalars, **values))
        if abs(fc / f - 1) < 1e-6:
            return values, fc
        f = fc
    raise ExtractError(f"{where}: the model's fc does not settle when the two-port is taken at it")


# the names of model/cirtri.sv's parameter file, in its order
NAMES1 = ["vdd", "vcm", "a0", "fhp", "flp", "c1_unit", "n_c1", "c2_unit", "n_c2", "c_adc", "cw_n1",
          "cw_out", "sw", "kf"]
NAMES3 = ["vt", "gm", "cgm", "go", "cin", "cout", "c12", "theta", "k", "v0", "kq", "kc"]


def write_params(path, scalars, points, header):
    """The model's parameter file: header lines as comments, then 'name = value'."""
    missing = [name for name in NAMES1 if name not in scalars]
    missing += [f"{name}_{k}" for name in NAMES3 for k in (1, 2, 3) if name not in points[k - 1]]
    if missing:
        raise ExtractError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in header]
    lines += [f"{name} = {scalars[name]:.10g}" for name in NAMES1]
    lines += [f"{name}_{k} = {points[k - 1][name]:.10g}" for name in NAMES3 for k in (1, 2, 3)]
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def read_params(path):
    """{name: value} of a parameter file (comments and blank lines skipped; anything else refused)."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise ExtractError(f"{path}: cannot read it ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ExtractError(f"{path}:{number}: not 'name = number': {line.strip()[:60]}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise ExtractError(f"{path}:{number}: not a number: {match[2]}") from None
    return values
