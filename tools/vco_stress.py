"""Voltage stress of the VCO's kit devices over the oscillation cycle, from saved node voltages.

The devices come from the netlists themselves: `flatten` walks the SPICE text of the cells and
the level above (spice/vco.spice) from one top instance and lists every kit transistor
(sg13_lv_nmos, sg13_lv_pmos) and MIM capacitor (cap_cmim) with its hierarchical name and the
nodes of its terminals, named as ngspice names them (xvco.xcoarse.x0). `node_names` lists the
nodes a transient must save; `load_nodes` reads them back from a `wrdata` file; `window_stress`
gives each device's extreme terminal voltages over a time window, and `worst_by_class` keeps,
for each class of device and each voltage, the largest magnitude with the setting it came from.

Every function raises StressError when its input is missing, garbled or does not fit: a node
that was not saved, a window with too few points, a non-finite sample. None returns a guess.
"""
import re

import numpy as np

import vco_measure as vm

MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MIM = "cap_cmim"
# voltages of a transistor (first terminal minus second) and of a MIM (its two plates)
MOS_PAIRS = {"vds": ("d", "s"), "vgs": ("g", "s"), "vgd": ("g", "d"), "vgb": ("g", "b"),
             "vdb": ("d", "b"), "vsb": ("s", "b")}
MIM_PAIRS = {"vc": ("a", "b")}
GROUND = ("0", "gnd")


class StressError(Exception):
    """A stress figure can't be measured from the given input."""


def _subckts(text):
    """{name: (ports, [element lines])} of every .subckt in a SPICE text."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise StressError(f".subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise StressError(f".subckt {current} is not closed")
    return found


def flatten(text, top_line):
    """Kit devices under one instance line (e.g. 'xvco outp outn ... vco'), as a list of dicts
    {name, cell, device, kind, model, nodes: {terminal: node}} with ngspice's hierarchical names."""
    cells = _subckts(text)
    words = top_line.split()
    out = []

    def walk(prefix, cell, nets):
        if cell not in cells:
            raise StressError(f"no .subckt {cell}")
        ports, elements = cells[cell]
        if len(nets) != len(ports):
            raise StressError(f"{prefix}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        where = dict(zip(ports, nets))

        def node(n):
            if n.lower() in GROUND:
                return "0"
            return where.get(n, f"{prefix}.{n}")

        for w in elements:
            if w[0][0].lower() != "x":
                continue
            args = [a for a in w[1:] if "=" not in a]
            model, pins = args[-1], args[:-1]
            name = f"{prefix}.{w[0].lower()}"
            if model in MOS:
                if len(pins) != 4:
                    raise StressError(f"{name}: a transistor needs 4 nodes, has {len(pins)}")
                kind = MOS[model]
                nodes = dict(zip("dgsb", (node(p) for p in pins)))
            elif model == MIM:
                if len(pins) != 2:
                    raise StressError(f"{name}: a MIM needs 2 nodes, has {len(pins)}")
                kind = "mim"
                nodes = dict(zip("ab", (node(p) for p in pins)))
            elif model in cells:
                walk(name, model, [node(p) for p in pins])
                continue
            else:
                continue
            out.append({"name": name, "cell": cell, "device": w[0][1:], "kind": kind, "model": model,
                        "nodes": nodes})

    args = [a for a in words[1:] if "=" not in a]
    walk(words[0].lower(), args[-1], [n if n.lower() not in GROUND else "0" for n in args[:-1]])
    if not out:
        raise StressError(f"no kit devices under '{top_line}'")
    return out


def device_class(device):
    """A device's class: its cell and its name without the bit index (MS0..MS4 -> cbank_coarse MS)."""
    return f"{device['cell']} {re.sub(r'[0-9]+$', '', device['device'].upper())}"


def node_names(devices):
    """Every node the devices touch, ground left out, sorted."""
    return sorted({n for d in devices for n in d["nodes"].values() if n != "0"})


def load_nodes(path, names):
    """Read a `wrdata` file written with wr_singlescale: time, then one column per name in order
    (vco_measure.load_wave, exactly that many columns). Returns (t, {name: values})."""
    try:
        cols = vm.load_wave(path, len(names) + 1, exact=True)
    except vm.MeasureError as err:
        raise StressError(str(err)) from err
    return cols[0], {name: cols[k + 1] for k, name in enumerate(names)}


def window_stress(t, nodes, devices, t0, t1):
    """Each device's terminal voltages over [t0, t1]: {name: {voltage: (most positive, most negative)}}."""
    t = np.asarray(t, float)
    if not t1 > t0:
        raise StressError(f"empty window {t0}..{t1}")
    if t.ndim != 1 or t0 < t[0] or t1 > t[-1]:
        raise StressError(f"window {t0:.4g}..{t1:.4g} s lies outside the waveform")
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 3:
        raise StressError(f"fewer than 3 points in {t0:.4g}..{t1:.4g} s")

    def wave(n):
        if n == "0":
            return np.zeros(np.count_nonzero(m))
        if n not in nodes:
            raise StressError(f"node {n} was not saved")
        v = np.asarray(nodes[n], float)
        if v.shape != t.shape:
            raise StressError(f"node {n} has {v.shape} samples against {t.shape} times")
        if not np.all(np.isfinite(v[m])):
            raise StressError(f"node {n} holds non-finite values")
        return v[m]

    out = {}
    for d in devices:
        pairs = MIM_PAIRS if d["kind"] == "mim" else MOS_PAIRS
        v = {k: wave(n) for k, n in d["nodes"].items()}
        out[d["name"]] = {q: (float(np.max(v[a] - v[b])), float(np.min(v[a] - v[b]))) for q, (a, b) in pairs.items()}
    return out


def worst_by_class(results, devices):
    """The largest magnitude of each voltage in each device class over many settings.

    results: list of (setting label, window_stress output). Returns {class: {voltage: (magnitude,
    signed value, device name, setting label)}}; a tie keeps the first."""
    if not results:
        raise StressError("no settings to compare")
    by_name = {d["name"]: d for d in devices}
    worst = {}
    for label, stress in results:
        for name, volts in stress.items():
            if name not in by_name:
                raise StressError(f"device {name} is not in the device list")
            cls = worst.setdefault(device_class(by_name[name]), {})
            for q, (hi, lo) in volts.items():
                value = hi if abs(hi) >= abs(lo) else lo
                if q not in cls or abs(value) > cls[q][0]:
                    cls[q] = (abs(value), value, name, label)
    return worst


def swing(t, v, t0, t1):
    """Single-side swing of a node over [t0, t1]: (peak above its mean, peak below its mean, mean)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    m = (t >= t0) & (t <= t1)
    if t0 < t[0] or t1 > t[-1] or np.count_nonzero(m) < 3:
        raise StressError(f"window {t0:.4g}..{t1:.4g} s does not fit the waveform")
    if not np.all(np.isfinite(v[m])):
        raise StressError("non-finite samples")
    mean = float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))
    return float(v[m].max() - mean), float(mean - v[m].min()), mean
