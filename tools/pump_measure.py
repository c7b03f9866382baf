"""Measurements of the pump bench: net charge per cycle and the zero-net-charge input offset.

The pump bench runs the detector and pump at a few input time offsets (ref edge minus fb edge),
reads the charge that flowed into the held filter node over whole reference cycles, and finds the
offset at which that charge is zero by linear interpolation between the two offsets that bracket it.
Every function raises MeasureError on a missing, failed or garbled input; none returns a guess.
It also reads the bench's ngspice logs (check_log: an error word, or an operating point that ngspice
reached only by one of its fallbacks, fails the deck) and the node voltages of an ngspice raw file
(raw_point), from which the bench writes the .nodeset that starts its later decks. For the loop
model (model/blocks.py's charge table) it checks the detector-and-pump transfer read from the same
decks, charge per cycle against the offset at the pins over about +-1.2 ns (transfer_table), and gives
its slope over a range of offsets (transfer_slope).
"""
import math
import re
from pathlib import Path


class MeasureError(RuntimeError):
    """A measurement could not be made from the given input."""


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def meas_value(text, name):
    """The value of `.meas`/`meas` result NAME in ngspice output TEXT ("name = value ...")."""
    if re.search(rf"^\s*{re.escape(name)}\s*=?\s*failed", text, re.M | re.I) or \
            re.search(rf"meas\w*\s+.*\b{re.escape(name)}\b.*failed", text, re.I):
        raise MeasureError(f"measurement {name} failed")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({_NUMBER})", text, re.M | re.I)
    if not found:
        raise MeasureError(f"no measurement {name} in the simulator output")
    if len(found) > 1 and len(set(found)) > 1:
        raise MeasureError(f"measurement {name} appears {len(found)} times with different values")
    value = float(found[-1])
    if not math.isfinite(value):
        raise MeasureError(f"measurement {name} is not finite")
    return value


def pin_offset(t_ref, t_fb, period):
    """The input offset at the detector's pins: the ref rising edge's crossing time minus the fb rising
    edge's (s), both at vdd/2 (positive when fb comes first). The two crossings must be of the same
    cycle: an offset of half a PERIOD or more, or a missing or non-finite time, raises MeasureError."""
    for name, value in (("ref", t_ref), ("fb", t_fb), ("period", period)):
        if value is None or not math.isfinite(float(value)):
            raise MeasureError(f"{name} time is missing or not finite")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period!r}")
    offset = float(t_ref) - float(t_fb)
    if abs(offset) >= 0.5 * period:
        raise MeasureError(f"ref and fb crossings {offset:.3e} s apart: not edges of one cycle")
    return offset


def charge_per_cycle(charge, cycles):
    """Mean net charge per reference cycle from the charge integrated over CYCLES whole cycles."""
    if not isinstance(cycles, int) or cycles < 1:
        raise MeasureError(f"cycle count must be a positive integer, got {cycles!r}")
    if charge is None or not math.isfinite(charge):
        raise MeasureError("net charge is missing or not finite")
    return charge / cycles


def zero_crossing(points):
    """The x at which y crosses zero, interpolated linearly between the bracketing pair.

    POINTS is a list of (x, y). The points are sorted by x; the crossing must be unique (exactly one
    sign change, or one exact zero). Raises MeasureError when y does not change sign, when it does so
    more than once, or when the input is garbled (fewer than two points, repeated x, non-finite values).
    """
    pts = [(float(x), float(y)) for x, y in points]
    if len(pts) < 2:
        raise MeasureError("need at least two points to bracket a zero")
    if any(not (math.isfinite(x) and math.isfinite(y)) for x, y in pts):
        raise MeasureError("non-finite point")
    pts.sort()
    if len({x for x, _ in pts}) != len(pts):
        raise MeasureError("repeated x")
    zeros = [x for x, y in pts if y == 0.0]
    crossings = []
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if y0 != 0.0 and y1 != 0.0 and (y0 < 0) != (y1 < 0):
            crossings.append(x0 - y0 * (x1 - x0) / (y1 - y0))
    found = zeros + crossings
    if not found:
        raise MeasureError("the net charge does not change sign over the offsets run: zero not bracketed")
    if len(found) > 1:
        raise MeasureError(f"the net charge changes sign {len(found)} times: not a single zero")
    return found[0]


def bracket(points):
    """True when the (x, y) points hold a sign change or an exact zero of y."""
    ys = [y for _, y in sorted(points)]
    return any(y == 0 for y in ys) or any((a < 0) != (b < 0) for a, b in zip(ys, ys[1:]))


def nearest_bracket(points):
    """The two points, one on each side of the zero of y, that lie nearest to it in x.

    Needs exactly one sign change (or an exact zero, which is returned with its neighbour)."""
    pts = sorted((float(x), float(y)) for x, y in points)
    zero = zero_crossing(pts)
    below = [p for p in pts if p[0] <= zero]
    above = [p for p in pts if p[0] > zero]
    if not below or not above:
        raise MeasureError("zero at the end of the offsets run: no point beyond it")
    return [below[-1], above[0]]


def check_hold(starts, vhold, tol):
    """Raise MeasureError unless every voltage in STARTS (the filter's input as each run's measuring
    window opens) lies within TOL of the hold voltage VHOLD: a run whose hold had moved measured the
    pump at another output voltage. A missing or non-finite voltage, or no voltages, also fail."""
    values = list(starts)
    if not values:
        raise MeasureError("no hold voltages to check")
    if vhold is None or not math.isfinite(float(vhold)) or tol is None or not tol > 0:
        raise MeasureError(f"hold {vhold!r} or tolerance {tol!r} is not usable")
    for value in values:
        if value is None or not math.isfinite(float(value)):
            raise MeasureError("a hold voltage is missing or not finite")
        if abs(float(value) - float(vhold)) > tol:
            raise MeasureError(f"the filter's input was at {float(value):.4f} V, not the hold {float(vhold):.4f} V "
                               f"(more than {tol * 1e3:.1f} mV off)")


def reset_timing(t_rise, t_fall, t_au, t_ad, t_bu, t_bd):
    """The detector's reset pulse from one cycle's crossings (s, each at vdd/2): rst rising and falling,
    each flop's armed node (au, ad) falling and its request node (bu, bd: low while the request is on)
    rising again. Returns rst_width (fall minus rise), rst_after_first (rst's fall after the first
    request node rose: the nor2 and its two inverters, since rst waits for the first flop to clear),
    rst_margin (rst's fall after the later of au and ad fell: how long rst still held the slower flop's
    clearing node low) and late_clear (the later request node's rise after rst's fall, negative when it
    cleared before). Every time must be finite and in order (rst rises before each armed node falls, each
    armed node falls before rst falls): a missing, garbled or out-of-order time raises MeasureError."""
    times = {"rst rise": t_rise, "rst fall": t_fall, "au fall": t_au, "ad fall": t_ad, "bu rise": t_bu,
             "bd rise": t_bd}
    for name, value in times.items():
        if value is None or isinstance(value, bool) or not math.isfinite(float(value)):
            raise MeasureError(f"{name} time is missing or not finite")
    t_rise, t_fall, t_au, t_ad, t_bu, t_bd = (float(v) for v in (t_rise, t_fall, t_au, t_ad, t_bu, t_bd))
    if not t_rise < t_fall:
        raise MeasureError("rst falls before it rises: not one reset pulse")
    if not (t_rise < t_au < t_fall and t_rise < t_ad < t_fall):
        raise MeasureError("an armed node did not fall within the reset pulse")
    if not (t_bu > t_rise and t_bd > t_rise):
        raise MeasureError("a request node rose before the reset: not one reset pulse")
    return {"rst_width": t_fall - t_rise, "rst_after_first": t_fall - min(t_bu, t_bd),
            "rst_margin": t_fall - max(t_au, t_ad), "late_clear": max(t_bu, t_bd) - t_fall}


def gate_drive(upb_min, dn_max, vdd, tol):
    """How near each pump switch's gate came to its on rail over one run's window (V in, fractions of
    VDD out): the up switch is a pmos driven by upb (on at vss), the down switch an nmos driven by dn
    (on at vdd), so the shortfalls are upb's lowest over VDD and (VDD - dn's highest) over VDD; a value
    past its rail (an edge's overshoot) counts as zero. Returns (up_short, dn_short). A pulse that stops
    short of its rail by more than TOL x VDD is a runt (its switch never turned fully on, and how far it
    turned on would depend on the offset): that raises MeasureError, as does a missing or non-finite
    value, a VDD that is not positive, a TOL outside 0..0.5, or a level outside -VDD/2..1.5 VDD (not a
    gate's voltage in this run)."""
    for name, value in (("upb lowest", upb_min), ("dn highest", dn_max), ("vdd", vdd), ("tolerance", tol)):
        if value is None or isinstance(value, bool) or not math.isfinite(float(value)):
            raise MeasureError(f"{name} is missing or not finite")
    upb_min, dn_max, vdd, tol = float(upb_min), float(dn_max), float(vdd), float(tol)
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd!r}")
    if not 0 < tol < 0.5:
        raise MeasureError(f"tolerance must lie in 0..0.5 of vdd, got {tol!r}")
    for name, value in (("upb lowest", upb_min), ("dn highest", dn_max)):
        if not -0.5 * vdd <= value <= 1.5 * vdd:
            raise MeasureError(f"{name} {value:.4f} V is not a gate voltage at vdd {vdd:.3f} V")
    up_short = max(0.0, upb_min) / vdd
    dn_short = max(0.0, vdd - dn_max) / vdd
    for name, short, level in (("up switch: upb", up_short, upb_min), ("down switch: dn", dn_short, dn_max)):
        if short > tol:
            raise MeasureError(f"{name} reached only {level:.4f} V ({100 * short:.1f}% of vdd short of its "
                               f"on rail, more than {100 * tol:.0f}%): a runt pulse")
    return up_short, dn_short


def worst_magnitude(values):
    """The value of largest magnitude among VALUES, with its sign kept (the worst static phase error of
    the hold voltages run). VALUES is a non-empty list of (label, value) pairs; returns (label, value).
    Raises MeasureError on an empty list or a missing or non-finite value."""
    pairs = list(values)
    if not pairs:
        raise MeasureError("no values to pick the worst from")
    for label, value in pairs:
        if value is None or not math.isfinite(float(value)):
            raise MeasureError(f"value at {label} is missing or not finite")
    return max(pairs, key=lambda pair: abs(float(pair[1])))


def mismatch_pct(i_up, i_dn):
    """Up minus down over their mean, in %: 100 (Iup - Idn) / ((Iup + Idn) / 2), sign kept (positive when
    the pump sources more than it sinks). Both currents are magnitudes in A and must be finite and
    positive (a pump that sources or sinks nothing, or a current of the wrong sign, is not measured)."""
    for name, value in (("up", i_up), ("down", i_dn)):
        if value is None or isinstance(value, bool):
            raise MeasureError(f"{name} current is missing")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} current {value!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} current {value!r} is not a finite positive magnitude")
    i_up, i_dn = float(i_up), float(i_dn)
    return 100.0 * (i_up - i_dn) / (0.5 * (i_up + i_dn))


def dc_currents(text, codes, volts, tag="pumpdc"):
    """The up and down current magnitudes (A) from the pump's current deck's output TEXT, keyed by
    (icp code, output voltage). The deck echoes one line a code and voltage, TAG icp=C vout=V iup=A
    idn=A, with the ammeters' readings (iup: current from the pump into the held output, positive when
    it sources; idn: the same, negative when it sinks). Every (code, voltage) of CODES x VOLTS must be
    there exactly once, with numbers of the right sign; a missing, repeated or garbled line raises."""
    found = {}
    pattern = re.compile(rf"^\s*{re.escape(tag)}\s+(.*)$", re.M)
    for match in pattern.finditer(text):
        fields = {}
        for item in match.group(1).split():
            if "=" not in item:
                raise MeasureError(f"garbled current line: {match.group(0).strip()!r}")
            key, value = item.split("=", 1)
            fields[key] = value
        try:
            code = int(fields["icp"])
            vout = float(fields["vout"])
            up, dn = float(fields["iup"]), float(fields["idn"])
        except (KeyError, ValueError):
            raise MeasureError(f"garbled current line: {match.group(0).strip()!r}") from None
        if not (math.isfinite(vout) and math.isfinite(up) and math.isfinite(dn)):
            raise MeasureError(f"non-finite value in current line: {match.group(0).strip()!r}")
        key = (code, round(vout, 6))
        if key in found:
            raise MeasureError(f"current line for icp {code} at {vout} V appears twice")
        # the up reading is positive (the pump sources into the held node), the down reading negative
        if up <= 0 or dn >= 0:
            raise MeasureError(f"pump current of the wrong sign at icp {code}, {vout} V: up {up!r}, down {dn!r} A")
        found[key] = (up, -dn)
    result = {}
    for code in codes:
        for vout in volts:
            key = (int(code), round(float(vout), 6))
            if key not in found:
                raise MeasureError(f"no current line for icp {code} at {vout} V")
            result[key] = found[key]
    return result


# ngspice's error words in a run's output (lower case)
LOG_ERRORS = ("timestep too small", "singular matrix", "no such command")
# what ngspice prints when the operating point did not come from Newton's iterations on the start it was
# given (lower case): a singular matrix (its warning, "singular matrix: check node X"; "matrix is
# singular"), gmin stepping (dynamic: "Starting dynamic gmin stepping"; true and spice3 gmin stepping;
# each step's "Trying gmin", "gmin step"), source stepping ("Starting source stepping", "One successful
# source step", "source stepping failed") and its ramp of the transient's operating point ("Transient op
# started", "Transient op finished successfully", "Transient op failed"). The words were read off
# ngspice-45's own messages.
OP_FALLBACKS = ("singular", "gmin stepping", "gmin step", "trying gmin", "source stepping", "source step",
                "transient op started", "transient op finished", "transient op failed")


def check_log(path, deck):
    """Raise MeasureError, naming DECK, unless the ngspice log at PATH is there and holds ngspice's end line
    ("ngspice-NN done"), no error word (LOG_ERRORS) and no operating-point fallback (OP_FALLBACKS): a deck
    whose operating point ngspice reached by gmin or source stepping, or by its transient ramp, or after a
    singular matrix, is not measured. The message quotes the line that failed it."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{deck}: no ngspice log ({path}: {err.__class__.__name__})") from None
    for line in text.splitlines():
        low = line.lower()
        for word in LOG_ERRORS:
            if word in low:
                raise MeasureError(f"{deck}: ngspice reported '{word}' ({line.strip()!r}; log {path})")
        for word in OP_FALLBACKS:
            if word in low:
                raise MeasureError(f"{deck}: the operating point was not reached directly: ngspice fell back "
                                   f"on '{word}' ({line.strip()!r}; log {path})")
    if not re.search(r"^\s*ngspice-\S+ done\s*$", text, re.M):
        raise MeasureError(f"{deck}: the ngspice log has no end line ('ngspice-NN done'): the run did not finish "
                           f"(log {path})")


def raw_point(text, index=-1):
    """{node: voltage} of one point (INDEX: -1 the last, 0 the first) of an ngspice ASCII raw file's TEXT:
    every vector of type voltage, named as the netlist names the node (v(x) read as x); currents and
    time are left out. The header's counts must match the values that follow; a missing header field, a
    non-number, a short table or a point that is not there raises MeasureError."""
    lines = text.splitlines()

    def field(name):
        for line in lines:
            if line.startswith(name + ":"):
                return line.split(":", 1)[1].strip()
        raise MeasureError(f"raw file has no '{name}' line")
    try:
        nvars, npoints = int(field("No. Variables")), int(field("No. Points"))
    except ValueError:
        raise MeasureError("raw file's variable or point count is not a number") from None
    if field("Flags").lower().split()[:1] != ["real"]:
        raise MeasureError("raw file is not of real values (ASCII, real)")
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise MeasureError("raw file has no Variables: or Values: section (not an ASCII raw file)") from None
    if nvars < 1 or npoints < 1 or values_at != start + 1 + nvars:
        raise MeasureError(f"raw file lists {values_at - start - 1} variables, its header says {nvars}")
    names = []
    for line in lines[start + 1:values_at]:
        words = line.split()
        if len(words) < 3:
            raise MeasureError(f"garbled variable line in raw file: {line.strip()!r}")
        names.append((words[1], words[2]))
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != npoints * (nvars + 1):
        raise MeasureError(f"raw file holds {len(tokens)} values, not {npoints} points of {nvars}")
    if not -npoints <= index < npoints:
        raise MeasureError(f"raw file has {npoints} points, no point {index}")
    row = tokens[(index % npoints) * (nvars + 1):(index % npoints + 1) * (nvars + 1)]
    try:
        numbers = [float(word) for word in row[1:]]
    except ValueError:
        raise MeasureError("raw file holds a value that is not a number") from None
    result = {}
    for (name, kind), value in zip(names, numbers):
        if kind != "voltage":
            continue
        if not math.isfinite(value):
            raise MeasureError(f"raw file: {name} is not finite")
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        result[name] = value
    if not result:
        raise MeasureError("raw file holds no node voltage")
    return result


def transfer_table(points):
    """(offsets, charges): the detector-and-pump transfer, net charge per reference cycle (C) against the
    offset at the detector's pins (s, ref rising minus fb rising), from POINTS, a list of (offset,
    charge) in the order in which the runs were aimed (ascending source offset). At least three points,
    every value finite, the offsets rising in that order and spanning zero (one at or below it, one at
    or above), and the charge falling strictly as the offset rises (a later reference edge gives more
    down charge: no dead zone, no fold). Anything else raises MeasureError with the points printed."""
    pts = [tuple(p) for p in points]

    def listed():
        return "; ".join(f"{x * 1e12:+.3f} ps {q * 1e15:+.4f} fC" if isinstance(x, float) and isinstance(q, float)
                         else f"{x!r} {q!r}" for x, q in pts)
    if len(pts) < 3 or any(len(p) != 2 for p in pts):
        raise MeasureError(f"transfer table: need at least three (offset, charge) points, got {pts!r}")
    try:
        pts = [(float(x), float(q)) for x, q in pts]
    except (TypeError, ValueError):
        raise MeasureError(f"transfer table: a point is not a number: {pts!r}") from None
    if not all(math.isfinite(x) and math.isfinite(q) for x, q in pts):
        raise MeasureError(f"transfer table: a value is not finite: {listed()}")
    xs = [x for x, _ in pts]
    qs = [q for _, q in pts]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError(f"transfer table: the offsets do not rise: {listed()}")
    if not xs[0] <= 0 <= xs[-1]:
        raise MeasureError(f"transfer table: the offsets do not span zero: {listed()}")
    if any(b >= a for a, b in zip(qs, qs[1:])):
        raise MeasureError(f"transfer table: the charge does not fall strictly with the offset: {listed()}")
    return xs, qs


def transfer_slope(offsets, charges, lo, hi, side=0):
    """The least-squares slope (C/s, i.e. A; negative: the charge falls as the offset rises) of the
    charge against the offset over the points with LO <= |offset| <= HI, on both sides of zero (SIDE 0),
    or on the negative (-1) or the positive (+1) side alone. Fewer than two such points, or a garbled
    input, raise MeasureError."""
    try:
        pts = [(float(x), float(q)) for x, q in zip(offsets, charges, strict=True)]
    except (TypeError, ValueError):
        raise MeasureError("transfer slope: offsets and charges are not two lists of numbers of one length") from None
    if side not in (-1, 0, 1) or not (0 <= lo < hi):
        raise MeasureError(f"transfer slope: side {side!r}, range {lo!r}..{hi!r}")
    sel = [(x, q) for x, q in pts if lo <= abs(x) <= hi and (side == 0 or (x > 0) == (side > 0) and x != 0)]
    if len(sel) < 2 or not all(math.isfinite(x) and math.isfinite(q) for x, q in sel):
        raise MeasureError(f"transfer slope: {len(sel)} finite points with {lo * 1e12:g} <= |offset| <= "
                           f"{hi * 1e12:g} ps (side {side}), need two")
    mx = sum(x for x, _ in sel) / len(sel)
    mq = sum(q for _, q in sel) / len(sel)
    sxx = sum((x - mx) ** 2 for x, _ in sel)
    if sxx <= 0:
        raise MeasureError("transfer slope: the points share one offset")
    return sum((x - mx) * (q - mq) for x, q in sel) / sxx
