"""The loop's noise sources other than the VCO: pump with its bias cell, filter resistors, bias cell on
vbtail, divider and detector jitter, from ngspice runs of the corner's netlist at the loop's operating point.

    measure(runner, header, netlist, vdd, temp_c, icp, vtune, freq_hz, window=None) -> dict
    python3 tools/loop_noise.py CORNER RUNDIR [--icp N] [--vtune V] [--window VTLO VTHI]

runner is a model/blocks.py Runner; at most LANES (2) of these decks run at once whatever its jobs.
header, netlist: the texts of $SIGNOFF_HEADER and $SIGNOFF_NETLIST (or paths to them). Every spectrum
is one-sided (V^2/Hz or A^2/Hz), from ngspice `.noise` at the operating point, summed over the
per-source vectors of each device (channel thermal, gate, junction, flicker, ...; the device totals of
ngspice's integrated plot are not used) and grouped by instance path: a device belongs to the cell
instance whose name starts its path (xcp, xbias, xlpf). A spectrum is run at FREQ_PER_DEC points a
decade over the grid's span and interpolated on the grid, log-log.

The cells are instanced as spice/pll.spice connects them, with its wire loads on the nets between
cells, and the bias cell loaded as in the loop in every deck: the pump on vbn, vbp and vmid, the VCO
(spice/vco.spice: coil, core, varactor, banks at code 0) on vbtail and on vtune, the window monitor on
vthi, vtlo and vtune (clock low, its hi and lo each into a kit inv_1), pd low, preset low. The pump's
switch inputs up, upb, dn, dnb are driven at static levels by kit sg13g2_inv_8 cells, the detector's
own last stages (xschem/pfd.sch), with their inputs tied to a rail (in the current decks of 6, to DC
sources at the rails), and carry the detector's 3 fF and the loop's 10 fF of wire each.

1. pump_on, pump_off: the noise current into the pump's out, out held at vtune by a DC source through a
   0 V ammeter, read through a CCVS of 1 ohm; up and dn both on (the lock state's overlap), and both
   idle; "cp" the pump's devices (xcp...), "bias" the bias cell's (xbias...).
   pump_on_classes: the on state split by the class of each device (device_classes), for the
   detector's window that gates the pump (model/noise.py weights each class): "window" the white
   noise of the devices whose own white noise at the output still stands at f_ref / 2 (at least
   BAND_RATIO of its level at CLASS_REF_HZ: the output devices and switches, which conduct only in the
   window), "band" the white noise of the devices band-limited below that (under BAND_RATIO: the
   mirror diodes, units and replicas behind the pump's decaps, the bias cell), "flicker" every
   device's flicker entries. The sweep reaches past f_ref / 2 (the grid's top, 100 MHz in the model
   bench). Each device's class, its white level at CLASS_REF_HZ and its ratio are in
   details.pump_on.classes.
2. lpf_vtune: the noise voltage at vtune from the filter's devices (xlpf...: its rppd resistors), the
   pump idle on the filter's input, vtune loaded by the varactor and the monitor; vtune's DC level is
   held at vtune through a 1e9 H inductor (a bench fixture: a DC path only, under 1e-5 of the filter's
   admittance at 1 kHz; the loop holds this level itself).
3. vbtail: the noise voltage on vbtail from the bias cell's devices, in the same deck as 2 (the VCO's
   tail gate, 40 copies of the tail device, loads it through vco_core).
4. Jitter of a switching edge, stage by stage along its path, from a transient of the cells with the
   PSP devices' own noise op-vars (sid, the channel's thermal noise, equal to .noise's idid + igig; the
   flicker op-var sfl is left out: white jitter only), their currents ids and output conductances gds:
   for each stage, at the time tx its output crosses vdd/2 with slew SR, the net current I that the
   stage's driving devices put on the node (less that of its opposing devices) gives the node's
   capacitance C = I / SR, and
     conservative:  sigma^2 = S(tx) / (4 G(tx) C) / SR^2, the noise voltage of the node held at that
                    switching point for ever (the integral of S / |G + j w C|^2 over all frequencies,
                    S the sum of the stage's sid, G the sum of gds of the devices on the node);
                    an upper estimate: a node that crosses in a few ps never settles to that variance;
     charge:        sigma^2 = (k T / C + integral over [t0, tx] of S(t)/2 dt / C^2) / SR^2, the noise
                    charge the stage's devices put on the node from the start of its transition t0 (10%
                    of vdd away from the rail it left) to the crossing, plus the node's kT/C at the rail
                    (A. A. Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE JSSC, August
                    2006, Section III).
   The stages' variances add (independent devices). div_jitter_s and pfd_jitter_s are the conservative
   figures; the charge figures are returned beside them.
   a. Divider: spice/div.spice at the operating point's output frequency (N = 24 at 150 MHz) and ratio,
      clocked by buf from a differential sine of DIV_AMP about vdd through 75 ohm a side (as the model's
      divider measurement), fb loaded as in the loop (the detector, the logic's clock buffer, fb's wire).
      fb's rising edge comes from the retiming flop's last stage (qn falls when clk rises: its clocked
      NMOS stack) and the three inverters of div_fbdrv (o1, o2, fb); the flop is clocked by clk, so
      the 2/3 chain ahead of it sets only which clk edge fb follows, not when (spice/div.spice). The
      first fb rising edge after DIV_SETTLE is read. Left out: the jitter of clk itself (the VCO and
      buf), the chain, the flop's stages 1 and 2 (settled before the clk edge that moves fb), flicker.
   b. Detector: the pfd cell with the pump, filter, bias cell and monitor as the pump bench has them,
      ref through a kit inv_2 and inv_4 from a pulse with 40 ps edges through 50 ohm, fb through
      div_fbdrv from a kit inv_1, both edges at once, the detector started idle. The pump's up current
      starts on upb falling (bu falls, su rises, upb falls), its down current on dn rising (bd falls,
      sd rises, net6 falls, dn rises). pfd_jitter_s is the rms
      of the difference of the two paths' jitters (the pump integrates up less down). Left out: the
      reset path (it ends both pulses at once, so its jitter moves both ends together), flicker,
      the reference and its drivers.

5. vtune_load_f, cpout_load_f: the capacitance on vtune other than the filter's and the VCO's (the
   window monitor's input and vtune's 15 fF wire; the oscillating VCO's own mean load is
   tools/vco_noise.py's) and on the filter's input (the idle pump's output and its 15 fF wire): an
   .ac at F_LOAD of each node held by a DC source at vtune (load_deck; the VCO's vtune held by a
   source of its own), the imaginary part of the admittance over 2 pi F_LOAD (the real part in
   details.loads).
6. pump_mismatch: the pump's currents into out held at vtune and at each level of window (the drift
   window's ends; levels_v lists them, vtune first), as the loop holds the pump (its bias cell, switch
   drivers and loads as above), at each level each switch alone and both on, operating points of one
   circuit (switch_deck, so one mismatch sample): i_up, i_dn (magnitudes) and i_both (the net, up
   less down), without mismatch ("nominal") and for each mismatch sample of the static phase error
   row (seeds 1 to its sample count in signoff/pll.limits.toml; the header's kit sections swapped for
   their mismatch sections and `.option seed=N`, as a sign-off sample's header has them). The kit
   draws a sample's mismatch device by device in the deck's order, so a sample here is that seed's
   draw of this deck, not the pump bench's draw of the same seed.

Operating points: runner must be strict (model/blocks.py Runner(strict=True)): a singular matrix or a
gmin or source stepping fallback fails the deck. The divider's transient runs after a start run of its
power-down (run_started, its nodes held there through the operating point, as the block measurement's
divider deck); every deck that holds the pump and its bias cell (1, 2, 3, 5, 6 and the detector's
transient, 4b) takes its operating point as the end of its own switch-on (powered: model/blocks.py's
power_up to SWITCH_ON_STOP, past the bias cell's start), as no Newton iteration reaches it.

A failed run, an ngspice error word, a missing or garbled output raises LoopNoiseError (nothing is
defaulted).

Run time at slow (ss, 1.14 V, 105 C) on two processes: 69 s (`python3 tools/loop_noise.py slow DIR
--icp 3 --vtune 0.537 --window 0.477 0.666` at commit b72f1cf; 50 s at commit 0811431, before the
classes, the loads and the mismatch samples): the divider's transient 54 s, the detector's 9 s, each
noise deck 1.5 to 2.3 s and each of the eleven current decks 2.3 to 4.5 s beside them.
"""
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import blocks  # noqa: E402
import edges  # noqa: E402

K_B = 1.380649e-23
FREQ_PER_DEC = 20
LANES = 2                 # decks of this measurement running at once
L_HOLD = 1e9              # H: vtune's DC hold in the filter deck
FREF = blocks.FREF
N_OP = 24                 # the operating point's division ratio (3.6 GHz)
DIV_AMP, DIV_RSRC = blocks.DIV_AMP, blocks.DIV_RSRC
DIV_SETTLE = 1.0e-9       # s: the first fb rise read is after this (buf and the clock settled)
TRAN_STEP = 1e-12         # s: largest time step of the jitter transients (about 280 a cycle at 3.6 GHz)
PFD_T0, PFD_EDGE, PFD_RSRC = 1.0e-9, 40e-12, 50
PFD_AFTER = 1.5e-9        # s: the detector's run lasts this beyond its edges
START_FRACTION = 0.1      # a transition starts 10% of vdd from the rail it leaves
GROUPS = {"cp": "xcp", "bias": "xbias", "lpf": "xlpf"}
CLASS_REF_HZ = 1e6        # a device's white noise level is read here (above flicker, below the mirror poles)
BAND_RATIO = 0.1          # band-limited: its white noise at f_ref / 2 under this share of that at CLASS_REF_HZ
F_LOAD = 1e6              # Hz: the .ac of the loads on vtune and on the pump's output
C_LOAD_MAX = 100e-12      # F: a node load beyond this is not a capacitance in farads
REPORT_FREQS = (1e4, 1e5, 1e6, 1e7)
FLICKER_WORDS = ("flicker", "1overf", "1/f")
# The switch-on that is the operating point of each deck holding the pump and its bias cell (powered):
# model/blocks.py's SWITCH_ON_STOP and SWITCH_ON_STEPS (the reasons are given there)
SWITCH_ON_STOP = blocks.SWITCH_ON_STOP
SWITCH_ON_STEPS = blocks.SWITCH_ON_STEPS


class LoopNoiseError(blocks.BlockError):
    """A loop noise figure could not be measured: a failed run, a missing or garbled output."""


# ------------------------------------------------------------------------------------------ raw files

def read_raw(path):
    """(names, data) of an ngspice ASCII raw file of real vectors: names in the file's order (two vectors
    may share a name), data of shape (points, vectors). A missing file, a header that does not match its
    values, or a non-numeric or non-finite value raises."""
    path = Path(path)
    if not path.is_file():
        raise LoopNoiseError(f"no raw file {path}")
    lines = path.read_text().split("\n")

    def field(key):
        found = [k for k, line in enumerate(lines) if line.startswith(key)]
        if len(found) != 1:
            raise LoopNoiseError(f"{path}: {len(found)} lines '{key}', need one")
        return found[0]
    try:
        nvars = int(lines[field("No. Variables:")].split(":", 1)[1])
        npoints = int(lines[field("No. Points:")].split(":", 1)[1])
    except ValueError:
        raise LoopNoiseError(f"{path}: garbled header") from None
    if "complex" in lines[field("Flags:")]:
        raise LoopNoiseError(f"{path}: complex vectors, need real (a noise plot)")
    at = field("Variables:")
    names = []
    for k in range(nvars):
        parts = lines[at + 1 + k].split("\t")
        if len(parts) < 4 or parts[1].strip() != str(k):
            raise LoopNoiseError(f"{path}: variable line {k} garbled: {lines[at + 1 + k]!r}")
        names.append(parts[2])
    tokens = " ".join(lines[field("Values:") + 1:]).split()
    if len(tokens) != npoints * (nvars + 1) or npoints < 1:
        raise LoopNoiseError(f"{path}: {len(tokens)} values, expected {npoints} points of {nvars} vectors")
    try:
        table = np.array(tokens, float).reshape(npoints, nvars + 1)
    except ValueError:
        raise LoopNoiseError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(npoints)):
        raise LoopNoiseError(f"{path}: point indices out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise LoopNoiseError(f"{path}: non-finite values")
    return names, data


def device_spectra(names, data, prefix="onoise_", white=False, flicker=False):
    """(frequency, {device: spectrum}) from a noise plot: each device's per-source vectors summed.

    A vector PREFIX + D is a device total when other vectors are named PREFIX + D + '_' + source; it is
    dropped and its sources summed (each source vector counted once, by column). A vector with neither
    a total above it nor sources below it is a device of one source. white=True leaves out the flicker
    sources (names holding flicker, 1overf or 1/f); flicker=True keeps only those (a device without
    one is then absent)."""
    if white and flicker:
        raise LoopNoiseError("device_spectra: white and flicker exclude each other")
    if "frequency" not in names:
        raise LoopNoiseError("the noise plot has no frequency vector")
    freq = data[:, names.index("frequency")]
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(freq <= 0):
        raise LoopNoiseError("the noise plot's frequencies do not rise")
    cols = [(k, n[len(prefix):]) for k, n in enumerate(names)
            if n.startswith(prefix) and n != prefix + "spectrum"]
    if not cols:
        raise LoopNoiseError(f"the noise plot holds no {prefix} vectors")
    short = {n for _, n in cols}
    totals = {n for n in short if any(m.startswith(n + "_") for m in short)}
    out = {}
    for k, n in cols:
        if n in totals:
            continue
        owners = [t for t in totals if n.startswith(t + "_")]
        device = max(owners, key=len) if owners else n
        source = n[len(device) + 1:] if owners else n
        is_flicker = any(w in source.lower() for w in FLICKER_WORDS)
        if (white and is_flicker) or (flicker and not is_flicker):
            continue
        out[device] = out.get(device, 0.0) + data[:, k]
    if np.any([np.any(v < 0) for v in out.values()]):
        raise LoopNoiseError("a noise spectrum is negative")
    return freq, out


def instance_path(device):
    """The hierarchy of an ngspice device name: 'n.xcp.x35.nsg13_lv_pmos' -> ('xcp', 'x35',
    'nsg13_lv_pmos'); a device inside a subcircuit carries its type letter first, a top-level one not."""
    parts = device.lower().split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if not all(parts):
        raise LoopNoiseError(f"device name {device!r} is garbled")
    return tuple(parts)


def group_spectra(spectra, groups):
    """{key: sum of the spectra of the devices under instance groups[key]} and the devices of no group.
    A device is under an instance when the instance's name is the first element of its path."""
    if len(set(groups.values())) != len(groups):
        raise LoopNoiseError("two groups share an instance")
    sums, rest, n = {}, {}, None
    for device, s in spectra.items():
        n = len(s)
        top = instance_path(device)[0]
        keys = [k for k, inst in groups.items() if inst.lower() == top]
        if keys:
            sums[keys[0]] = sums.get(keys[0], 0.0) + s
        else:
            rest[device] = s
    for key in groups:
        if key not in sums:
            raise LoopNoiseError(f"no noise vector of a device under {groups[key]} ({key})")
    return sums, rest


def device_classes(freq, white, flicker, fref, groups):
    """Each device's class at the pump's output (module docstring, 1) from its own white spectrum WHITE
    ({device: spectrum at FREQ}): "band" (band-limited below the reference rate) where its white noise at
    f_ref / 2 is under BAND_RATIO of its level at CLASS_REF_HZ, else "window" (a device with no white
    noise at CLASS_REF_HZ is "window"). Returns (sums, table): sums {group: {"window": the white noise of
    its window devices, "band": that of its band-limited devices, "flicker": the flicker (FLICKER, the
    devices' flicker spectra) of all its devices}} on FREQ; table [[device, group, class, white at
    CLASS_REF_HZ (A^2/Hz), ratio]] for every device of a group, largest white noise first. GROUPS as
    group_spectra's; a group without a device raises, as do frequencies that do not reach f_ref / 2."""
    freq = np.asarray(freq, float)
    half = fref / 2
    if not (freq[0] <= CLASS_REF_HZ and freq[-1] >= half * (1 - 1e-9)):
        raise LoopNoiseError(f"the noise run {freq[0]:g}..{freq[-1]:g} Hz does not reach {CLASS_REF_HZ:g} and "
                             f"{half:g} Hz, where the devices' classes are read")
    zero = np.zeros(freq.size)
    sums = {g: {"window": zero.copy(), "band": zero.copy(), "flicker": zero.copy()} for g in groups}
    table = []

    def level(s, x):
        return float(np.exp(np.interp(math.log(x), np.log(freq), np.log(np.maximum(s, 1e-300))))) if np.any(s > 0) else 0.0
    devices = set(white) | set(flicker)
    found = set()
    for device in devices:
        top = instance_path(device)[0]
        owner = [g for g, inst in groups.items() if inst.lower() == top]
        if not owner:
            continue
        g = owner[0]
        found.add(g)
        w = np.asarray(white.get(device, zero), float)
        ref, at_half = level(w, CLASS_REF_HZ), level(w, half)
        ratio = at_half / ref if ref > 0 else math.inf
        kind = "band" if ratio < BAND_RATIO else "window"
        sums[g][kind] = sums[g][kind] + w
        sums[g]["flicker"] = sums[g]["flicker"] + np.asarray(flicker.get(device, zero), float)
        table.append([device, g, kind, ref, ratio])
    for g, inst in groups.items():
        if g not in found:
            raise LoopNoiseError(f"no noise vector of a device under {inst} ({g})")
    table.sort(key=lambda row: -row[3])
    return sums, table


def on_grid(freq, spectrum, grid):
    """SPECTRUM (at FREQ) on GRID, interpolated linearly in log f and log S (zero stays zero where both
    neighbours are zero). The grid must lie within FREQ."""
    freq, spectrum, grid = (np.asarray(x, float) for x in (freq, spectrum, grid))
    if grid.ndim != 1 or grid.size < 1 or np.any(np.diff(grid) <= 0) or np.any(grid <= 0):
        raise LoopNoiseError("the frequency grid must be positive and ascending")
    if grid[0] < freq[0] * (1 - 1e-9) or grid[-1] > freq[-1] * (1 + 1e-9):
        raise LoopNoiseError(f"the grid {grid[0]:g}..{grid[-1]:g} Hz lies outside the run {freq[0]:g}..{freq[-1]:g} Hz")
    tiny = 1e-300
    out = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(spectrum, tiny))))
    out[out <= tiny * 10] = 0.0
    return out


def sweep(grid):
    """(points a decade, start, stop) of a dec sweep that covers GRID."""
    f0, f1 = float(grid[0]), float(grid[-1])
    decades = max(math.log10(f1 / f0), 1e-3)
    stop = f0 * 10 ** (math.ceil(decades * FREQ_PER_DEC + 1e-9) / FREQ_PER_DEC) * 10 ** (0.5 / FREQ_PER_DEC)
    return FREQ_PER_DEC, f0, stop


# ------------------------------------------------------------------------------------------ edges

def slew_at(t, v, tx):
    """|dv/dt| at TX, from the two samples that bracket it."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = int(np.searchsorted(t, tx))
    if k <= 0 or k >= t.size:
        raise LoopNoiseError(f"no samples around {tx:.6g} s")
    sr = abs(v[k] - v[k - 1]) / (t[k] - t[k - 1])
    if not sr > 0:
        raise LoopNoiseError(f"zero slew at {tx:.6g} s")
    return sr


def interp_at(t, y, tx):
    return float(np.interp(tx, t, y))


def integral(t, y, t0, t1):
    """Trapezoid integral of Y over [T0, T1] with the ends interpolated."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[interp_at(t, y, t0)], y[inside], [interp_at(t, y, t1)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def stage_jitter(t, v, vdd, edge, after, drive, oppose, sid, gds, temp_c, before=None):
    """The white jitter of one stage's output edge (see the module's docstring, 4).

    t, v: the output node's waveform; edge 'rise' or 'fall'; the first crossing of vdd/2 after AFTER, or
    where BEFORE is given, the last crossing between AFTER and BEFORE (the edge that led to the next
    stage's crossing at BEFORE).
    drive, oppose: lists of |ids| waveforms of the devices that drive the edge and of those that oppose
    it; sid: list of the stage's sid waveforms (A^2/Hz); gds: list of the gds waveforms of the devices on
    the node. Returns a dict of tx, slew, current, capacitance and both variances (s^2)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    try:
        xs = edges.crossings(t, v, vdd / 2, edge)
    except edges.MeasureError as err:
        raise LoopNoiseError(str(err)) from err
    xs = xs[(xs > after) & (xs < (math.inf if before is None else before))]
    if xs.size == 0:
        raise LoopNoiseError(f"no {edge} crossing of vdd/2 after {after:.4g} s" +
                             ("" if before is None else f" and before {before:.4g} s"))
    tx = float(xs[0] if before is None else xs[-1])
    sr = slew_at(t, v, tx)
    i_net = sum(abs(interp_at(t, i, tx)) for i in drive) - sum(abs(interp_at(t, i, tx)) for i in oppose)
    if not i_net > 0:
        raise LoopNoiseError(f"the stage's net current at its crossing is {i_net:.3g} A, not positive")
    c = i_net / sr
    start_level = vdd * (1 - START_FRACTION) if edge == "fall" else vdd * START_FRACTION
    before = edges.crossings(t, v, start_level, edge)
    before = before[before < tx]
    if before.size == 0:
        raise LoopNoiseError(f"the {edge} edge at {tx:.6g} s has no start within the record")
    t0 = float(before[-1])
    s_t = np.sum(np.asarray(sid, float), axis=0)
    g_x = sum(interp_at(t, g, tx) for g in gds)
    s_x = interp_at(t, s_t, tx)
    if not (g_x > 0 and s_x > 0):
        raise LoopNoiseError(f"the stage's conductance ({g_x:.3g} S) or noise ({s_x:.3g} A^2/Hz) at its crossing is not positive")
    kt = K_B * (temp_c + 273.15)
    var_cons = s_x / (4 * g_x * c) / sr ** 2
    var_charge = (kt / c + integral(t, s_t, t0, tx) / 2 / c ** 2) / sr ** 2
    return {"tx_s": tx, "t0_s": t0, "slew_v_per_s": sr, "i_a": i_net, "c_f": c, "s_a2_per_hz": s_x,
            "g_s": g_x, "var_conservative_s2": var_cons, "var_charge_s2": var_charge}


# ------------------------------------------------------------------------------------------ stages

def dev(path, kind):
    """One device of a stage: its instance path (as the deck names it) and type 'n' or 'p'."""
    return (path, kind)


def opvar(device, var):
    path, kind = device
    return f"@n.{path}.nsg13_lv_{'nmos' if kind == 'n' else 'pmos'}[{var}]"


# (node, edge, driving devices, opposing devices, other noisy devices of the stage)
DIV_STAGES = [
    ("xdiv.qn", "fall", [dev("xdiv.xmnrqc", "n")], [dev("xdiv.xmprq", "p")], [dev("xdiv.xmnrq", "n")]),
    ("xdiv.xfbdrv.o1", "rise", [dev("xdiv.xfbdrv.xmpo1", "p")], [dev("xdiv.xfbdrv.xmno1", "n")], []),
    ("xdiv.xfbdrv.o2", "fall", [dev("xdiv.xfbdrv.xmno2", "n")], [dev("xdiv.xfbdrv.xmpo2", "p")], []),
    ("fb", "rise", [dev("xdiv.xfbdrv.xmpo3", "p")], [dev("xdiv.xfbdrv.xmno3", "n")], []),
]
PFD_UP = [
    ("xpfd.bu", "fall", [dev("xpfd.xmnu2", "n")], [dev("xpfd.xmpu4", "p"), dev("xpfd.xmkbpu", "p")],
     [dev("xpfd.xmnu3", "n"), dev("xpfd.xmkbnu", "n")]),
    ("xpfd.su", "rise", [dev("xpfd.xqu.xp0", "p")], [dev("xpfd.xqu.xn0", "n")], []),
    ("upb", "fall", [dev("xpfd.xi3up.xn0", "n")], [dev("xpfd.xi3up.xp0", "p")], []),
]
PFD_DN = [
    ("xpfd.bd", "fall", [dev("xpfd.xmnd2", "n")], [dev("xpfd.xmpd4", "p"), dev("xpfd.xmkbpd", "p")],
     [dev("xpfd.xmnd3", "n"), dev("xpfd.xmkbnd", "n")]),
    ("xpfd.sd", "rise", [dev("xpfd.xqd.xp0", "p")], [dev("xpfd.xqd.xn0", "n")], []),
    ("xpfd.net6", "fall", [dev("xpfd.xmi1nd", "n")], [dev("xpfd.xmi1pd", "p")], []),
    ("dn", "rise", [dev("xpfd.xi2dn.xp0", "p")], [dev("xpfd.xi2dn.xn0", "n")], []),
]


def stage_vectors(stages):
    """The vectors a jitter transient saves for STAGES, in order: each node, then per device ids, sid, gds."""
    out = []
    for node, _, drive, oppose, other in stages:
        out.append(f"v({node})")
        for d in drive + oppose + other:
            out += [opvar(d, "ids"), opvar(d, "sid"), opvar(d, "gds")]
    return list(dict.fromkeys(out))


def path_jitter(table, vectors, stages, vdd, after, temp_c):
    """Each stage's jitter from a wrdata TABLE (time, then VECTORS); the stages' variances summed.

    The path's last stage's first crossing after AFTER is its edge; walking back, each earlier stage's
    edge is its last crossing before the edge of the stage after it."""
    t = table[:, 0]
    col = {name: table[:, 1 + k] for k, name in enumerate(vectors)}
    rows, var_c, var_q, before = [], 0.0, 0.0, None
    for node, edge, drive, oppose, other in reversed(stages):
        r = stage_jitter(t, col[f"v({node})"], vdd, edge, after,
                         [col[opvar(d, "ids")] for d in drive], [col[opvar(d, "ids")] for d in oppose],
                         [col[opvar(d, "sid")] for d in drive + oppose + other],
                         [col[opvar(d, "gds")] for d in drive + oppose], temp_c, before=before)
        r["node"], r["edge"] = node, edge
        rows.insert(0, r)
        var_c += r["var_conservative_s2"]
        var_q += r["var_charge_s2"]
        before = r["tx_s"]
    return {"conservative_s": math.sqrt(var_c), "charge_s": math.sqrt(var_q), "stages": rows}


# ------------------------------------------------------------------------------------------ decks

def _ports(cells_text, name):
    return blocks.subckt_ports(cells_text, name)


def _text(x):
    """A netlist or header given as its text or as a path to it."""
    if isinstance(x, Path) or (isinstance(x, str) and "\n" not in x and Path(x).is_file()):
        return Path(x).read_text()
    return x


SWITCH_PINS = ("up", "upb", "dn", "dnb")


def driver_inputs(cp_ports, icp, up_on, dn_on):
    """{pin: the input level of its driver, "0" or "vdd"} for the pump's switch pins (an inverter
    drives each): a pin that must be high has its driver's input low."""
    nets = blocks.cp_nets(cp_ports, icp, up_on, dn_on, "out")
    return {pin: "0" if nets[pin] == "one" else "vdd" for pin in SWITCH_PINS}


def loop_around(cells_text, vco_ports, vt_net, icp, up_on, dn_on, out_net, driven=False, vco_vt=None):
    """The cells around the bias cell as the loop has them (bias, pump with its switch drivers, VCO on
    vbtail and vtune, monitor), with spice/pll.spice's wire loads. driven=True: each driver's input
    comes from a DC source vdrv_PIN (so a .control block can switch the pump between ops). VCO_VT: the
    VCO's vtune net where it is not VT_NET (the deck then holds it)."""
    cp_ports = _ports(cells_text, "cp")
    nets = blocks.cp_nets(cp_ports, icp, up_on, dn_on, out_net)
    for pin in SWITCH_PINS:
        nets[pin] = pin
    vco = {"outp": "outp", "outn": "outn", "vtune": vco_vt or vt_net, "vbtail": "vbtail", "vdd": "vdd", "vss": "0"}
    vco.update({p: "zero" for p in vco_ports if p.startswith(("band[", "fine["))})
    lines = ["vdd vdd 0 {vdd}", "xtiehi one vdd 0 sg13g2_tiehi", "xtielo zero vdd 0 sg13g2_tielo",
             blocks.instance("xbias", "bias", _ports(cells_text, "bias"), blocks.bias_nets()),
             blocks.instance("xcp", "cp", cp_ports, nets),
             "* the detector's last stages (kit inv_8) hold the pump's switch inputs"]
    for pin, level in driver_inputs(cp_ports, icp, up_on, dn_on).items():
        if driven:
            lines += [f"xdrv_{pin} {pin} din_{pin} vdd 0 sg13g2_inv_8",
                      f"vdrv_{pin} din_{pin} 0 dc {'0' if level == '0' else '{vdd}'}"]
        else:
            lines.append(f"xdrv_{pin} {pin} {level} vdd 0 sg13g2_inv_8")
        lines.append(f"cw_{pin} {pin} 0 {{13f*cap_cpara}}")
    lines += [blocks.instance("xvco", "vco", vco_ports, vco),
              blocks.instance("xvtmon", "vtmon", _ports(cells_text, "vtmon"),
                              {"vtune": vt_net, "vthi": "vthi", "vtlo": "vtlo", "clk": "zero", "hi": "hi",
                               "lo": "lo", "vdd": "vdd", "vss": "0"}),
              "xhil hin hi vdd 0 sg13g2_inv_1", "xlol lon lo vdd 0 sg13g2_inv_1"]
    lines += [f"cw_{n} {n} 0 {{10f*cap_cpara}}" for n in ("vbn", "vbp", "vbtail", "vmid", "vthi", "vtlo")]
    return lines


def noise_lines(out, tag, grid, plot):
    n, f0, f1 = sweep(grid)
    return [f"noise {out} vnin dec {n} {f0:.6e} {f1:.6e} 1", f"setplot noise{plot}", f"write {tag}.raw"]


def pump_deck(header, netlist, cells_text, icp, vtune, grid, both_on, temp=None, noise=True, start=()):
    """The pump's output current (out held at VTUNE) with up and dn both on or idle: its .noise on GRID,
    or with noise=False its operating point alone (the net current i(vs), up less down). START: control
    lines ahead of the operating point (model/blocks.py's power_up: the operating point is the end of the
    deck's own switch-on)."""
    vco_ports = blocks.subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    state = "up and dn on" if both_on else "idle"
    what = "output noise current" if noise else "net output current"
    lines = [f"* loop noise: the pump's {what}, {state}, icp {icp}, out held at {vtune:g} V",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/vco.spice"}"',
             *loop_around(cells_text, vco_ports, "vo", icp, both_on, both_on, "cpout"),
             "cw_cp cpout 0 {15f*cap_cpara}", "vs cpout vo 0", f"vo vo 0 {vtune:.6g}",
             "hs ns 0 vs 1", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k",
             ".control", *blocks.control_head(temp), "set sqrnoise", "set filetype=ascii", *start,
             "op", "print i(vs)", *(noise_lines("v(ns)", "pump", grid, 1) if noise else []), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_deck(header, netlist, cells_text, icp, vtune, temp=None, start=()):
    """The capacitance that the loop puts on vtune besides the filter and the VCO (the window monitor's
    input, vtune's wire; the oscillating VCO's own is tools/vco_noise.py's) and on the pump's output (the
    idle pump, its wire): each node held at VTUNE by a source (the VCO's vtune by one of its own), an .ac
    at F_LOAD with AC 1 on one source at a time; printed as c_vtune, g_vtune, c_cpout, g_cpout (F, S: the
    imaginary part of the admittance over 2 pi F_LOAD, and its real part). START: control lines ahead
    of the operating point (model/blocks.py's power_up, where a deck's operating point is the end of its
    own switch-on transient)."""
    vco_ports = blocks.subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    w = 2 * math.pi * F_LOAD
    lines = [f"* loop noise: the loads on vtune and on the pump's output, pump idle, icp {icp}, both at {vtune:g} V",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/vco.spice"}"',
             *loop_around(cells_text, vco_ports, "vtune", icp, False, False, "cpout", vco_vt="vtvco"),
             "cw_cp cpout 0 {15f*cap_cpara}", "cw_vt vtune 0 {15f*cap_cpara}",
             f"vtv vtvco 0 dc {vtune:.6g}",
             f"vtl vtune 0 dc {vtune:.6g} ac 1", f"vcl cpout 0 dc {vtune:.6g} ac 0",
             ".control", *blocks.control_head(temp), *start, "op",
             f"ac lin 1 {F_LOAD:.6e} {F_LOAD:.6e}",
             f"let c_vtune = -imag(i(vtl)) / {w:.9e}", "let g_vtune = -real(i(vtl))", "print c_vtune", "print g_vtune",
             "alter vtl acmag=0", "alter vcl acmag=1", f"ac lin 1 {F_LOAD:.6e} {F_LOAD:.6e}",
             f"let c_cpout = -imag(i(vcl)) / {w:.9e}", "let g_cpout = -real(i(vcl))", "print c_cpout", "print g_cpout",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_deck(header, netlist, cells_text, vdd, icp, levels, temp=None, start=()):
    """The pump's currents into out held at each of LEVELS (V), in one circuit (so one mismatch sample),
    as the loop holds the pump: at each level three operating points, up alone, down alone and both on,
    the switch drivers' inputs altered between them. Printed for level k: i_up_k (A, sourced), i_dn_k
    (A, sunk), i_both_k (A, the net, up less down). START: control lines ahead of the first operating
    point (model/blocks.py's power_up: then every operating point is the end of its own switch-on)."""
    vco_ports = blocks.subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    cp_ports = _ports(cells_text, "cp")
    levels = [float(v) for v in levels]
    if not levels or not all(0 < v < vdd for v in levels):
        raise LoopNoiseError(f"switch_deck: levels {levels} must lie within 0..vdd")
    ctl = [".control", *blocks.control_head(temp), *start]
    for k, v in enumerate(levels):
        ctl.append(f"alter vo dc={v:.6g}")
        for tag, up_on, dn_on, sign in (("i_up", True, False, ""), ("i_dn", False, True, "-"), ("i_both", True, True, "")):
            for pin, level in driver_inputs(cp_ports, icp, up_on, dn_on).items():
                ctl.append(f"alter vdrv_{pin} dc={0.0 if level == '0' else float(vdd):.6g}")
            ctl += ["op", f"let {tag}_{k} = {sign}i(vs)", f"print {tag}_{k}"]
    lines = [f"* loop noise: the pump's currents, up alone, down alone and both, icp {icp}, out held at "
             + ", ".join(f"{v:g}" for v in levels) + " V",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/vco.spice"}"',
             *loop_around(cells_text, vco_ports, "vo", icp, True, True, "cpout", driven=True),
             "cw_cp cpout 0 {15f*cap_cpara}", "vs cpout vo 0", f"vo vo 0 {levels[0]:.6g}",
             *ctl, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_currents(printed, n_levels):
    """[{i_up, i_dn, i_both} for each level] from a switch_deck run's printed output."""
    out = []
    for k in range(n_levels):
        v = blocks.print_values(printed, (f"i_up_{k}", f"i_dn_{k}", f"i_both_{k}"))
        out.append({"i_up": v[f"i_up_{k}"], "i_dn": v[f"i_dn_{k}"], "i_both": v[f"i_both_{k}"]})
    return out


MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def mismatch_header(text, seed):
    """HEADER's text with the kit's mismatch sections of the transistors, resistors, capacitors and
    bipolars (SECTION_mismatch, as a sign-off sample has them) and `.option seed=SEED` in place of any
    seed line. A header without the transistors' .lib line raises."""
    lines, changed = [], set()
    for line in text.splitlines():
        words = line.split()
        if line.lstrip().lower().startswith(".option") and "seed" in line.lower():
            continue
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1].strip('"')).name in MISMATCH_LIBS:
            changed.add(Path(words[1].strip('"')).name)
            if not words[2].endswith("_mismatch"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        lines.append(line)
    if "cornerMOSlv.lib" not in changed:
        raise LoopNoiseError("the header has no .lib line of cornerMOSlv.lib to draw a mismatch sample from")
    return "\n".join(lines) + f"\n.option seed={int(seed)}\n"


def pump_samples(path=ROOT / "signoff/pll.limits.toml"):
    """The seeds of the static phase error row's mismatch samples: 1 .. its samples (sample k is seed k)."""
    import tomllib
    rows = [r for r in tomllib.loads(Path(path).read_text()).get("spec", [])
            if r.get("figure") == "pump.static_phase_error_ps"]
    if len(rows) != 1 or not isinstance(rows[0].get("samples"), int) or rows[0]["samples"] < 1:
        raise LoopNoiseError(f"{path}: no single row of pump.static_phase_error_ps with a sample count")
    return tuple(range(1, rows[0]["samples"] + 1))


def idle_deck(header, netlist, cells_text, icp, vtune, grid, temp=None, start=()):
    """vtune's noise from the filter and vbtail's from the bias cell, the pump idle, vtune's DC level held
    through L_HOLD; START: control lines ahead of the operating point (as pump_deck's)."""
    vco_ports = blocks.subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    lines = [f"* loop noise: vtune from the filter and vbtail from the bias cell, pump idle, icp {icp}, vtune {vtune:g} V",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/vco.spice"}"',
             *loop_around(cells_text, vco_ports, "vtune", icp, False, False, "cpout"),
             "cw_cp cpout 0 {15f*cap_cpara}",
             blocks.instance("xlpf", "lpf", _ports(cells_text, "lpf"), {"in": "cpout", "vtune": "vtune", "vss": "0"}),
             "cw_vt vtune 0 {15f*cap_cpara}",
             f"* vtune's DC level held through {L_HOLD:g} H (a DC path only)",
             f"vh vh 0 {vtune:.6g}", "vhs vh vhx 0", f"lh vhx vtune {L_HOLD:g}",
             "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k",
             ".control", *blocks.control_head(temp), "set sqrnoise", "set filetype=ascii", *start,
             "op", "print i(vhs)", *noise_lines("v(vtune)", "vtune", grid, 1),
             *noise_lines("v(vbtail)", "vbtail", grid, 3), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def div_deck(header, netlist, cells_text, vdd, fin, ratio, tstop, vectors, temp=None, power_down=False):
    """The divider's fb edge (module docstring, 4a); with POWER_DOWN the same circuit with buf's and the
    divider's pd high: the state its start run takes (model/blocks.py's divider deck starts so)."""
    ports = blocks.subckt_ports((ROOT / "spice/div.spice").read_text(), "div")
    width = blocks.bus_width(ports, "ratio")
    if not 0 <= ratio < 2 ** width:
        raise LoopNoiseError(f"ratio {ratio} does not fit the divider's {width} bits")
    nets = {"clk": "clk", "pd": "pd", "fb": "fb", "vdd": "vdd", "vss": "0"}
    nets.update({f"ratio[{k}]": "one" if (ratio >> k) & 1 else "zero" for k in range(width)})
    pfd = {"ref": "zero", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"}
    lines = [f"* loop noise: the divider's fb edge at {fin / 1e9:.4f} GHz, ratio {ratio}",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/div.spice"}"',
             "vdd vdd 0 {vdd}", "xtiehi one vdd 0 sg13g2_tiehi", "xtielo zero vdd 0 sg13g2_tielo",
             "* the VCO stand-in: a differential sine about vdd through a source impedance, into buf",
             f"vsp sp 0 sin({{vdd}} {DIV_AMP} {fin:.6e} 0 0 0)", f"vsn sn 0 sin({{vdd}} {DIV_AMP} {fin:.6e} 0 0 180)",
             f"rsp sp inp {DIV_RSRC}", f"rsn sn inn {DIV_RSRC}",
             "* pd (buf's and the divider's) low: the logic's level; high only in the start run's deck",
             f"vpd pd 0 {'{vdd}' if power_down else '0'}",
             "xbuf inp inn pd clk clkb vdd 0 buf", "cw_clk clk 0 {10f*cap_cpara}", "cw_clkb clkb 0 {10f*cap_cpara}",
             blocks.instance("xdiv", "div", ports, nets),
             "* fb's loads in the loop: the detector, the logic's clock buffer, fb's wire",
             blocks.instance("xpfd", "pfd", _ports(cells_text, "pfd"), pfd),
             "cw_fb fb 0 {20f*cap_cpara}", "xfbclk fbclk fb vdd 0 sg13g2_buf_1",
             *[f"cw_{n} {n} 0 {{10f*cap_cpara}}" for n in ("up", "upb", "dn", "dnb")],
             ".ic v(clk)=0 v(clkb)={vdd}",
             ".options method=trap rshunt=1e12",
             *tran_control(temp, vectors, tstop, "div_tran.txt")]
    return "\n".join(lines) + "\n"


def tran_control(temp, vectors, tstop, table, start=()):
    """The .control block of a transient deck: save VECTORS, run to TSTOP, write them to TABLE; START:
    control lines ahead of the transient (model/blocks.py's power_up: its operating point the end of the
    deck's own switch-on)."""
    return [".control", *blocks.control_head(temp), *start, "set wr_singlescale", "save " + " ".join(vectors),
            f"tran {TRAN_STEP:.3e} {tstop:.6e} 0 {TRAN_STEP:.3e}",
            f"wrdata {table} " + " ".join(vectors), "quit", ".endc", ".end"]


def pfd_deck(header, netlist, cells_text, vdd, icp, vtune, tstop, vectors, temp=None, start=()):
    """The detector's up and dn edges (module docstring, 4b); START: control lines ahead of the transient
    (as tran_control's)."""
    cp_ports = _ports(cells_text, "cp")
    nets = blocks.cp_nets(cp_ports, icp, False, False, "cpout")
    nets.update({"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"})
    half = 1 / FREF / 2 - PFD_EDGE
    pulse = f"pulse(0 {{vdd}} {PFD_T0:.6e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} {half:.6e} {1 / FREF:.6e})"
    lines = ["* loop noise: the detector's up and dn edges, ref and fb at once, the pump bench's drive and loads",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/div.spice"}"',
             "vdd vdd 0 {vdd}", "xtiehi one vdd 0 sg13g2_tiehi", "xtielo zero vdd 0 sg13g2_tielo",
             f"vref refs 0 {pulse}", f"rref refs ref0 {PFD_RSRC}",
             "xir1 ref1 ref0 vdd 0 sg13g2_inv_2", "xir2 ref ref1 vdd 0 sg13g2_inv_4",
             f"vfb fbs 0 {pulse}", f"rfb fbs fb0 {PFD_RSRC}",
             "xif1 qn fb0 vdd 0 sg13g2_inv_1", "xfbdrv qn fb vdd 0 div_fbdrv",
             "cw_fb fb 0 {20f*cap_cpara}", "xfbclk fbclk fb vdd 0 sg13g2_buf_1",
             blocks.instance("xbias", "bias", _ports(cells_text, "bias"), blocks.bias_nets()),
             blocks.instance("xpfd", "pfd", _ports(cells_text, "pfd"),
                             {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                              "vdd": "vdd", "vss": "0"}),
             blocks.instance("xcp", "cp", cp_ports, nets),
             *[f"cw_{n} {n} 0 {{10f*cap_cpara}}" for n in ("up", "upb", "dn", "dnb")],
             "cw_cp cpout 0 {15f*cap_cpara}",
             blocks.instance("xlpf", "lpf", _ports(cells_text, "lpf"), {"in": "cpout", "vtune": "vtune", "vss": "0"}),
             "cw_vt vtune 0 {15f*cap_cpara}",
             blocks.instance("xvtmon", "vtmon", _ports(cells_text, "vtmon"),
                             {"vtune": "vtune", "vthi": "vthi", "vtlo": "vtlo", "clk": "ref", "hi": "hi",
                              "lo": "lo", "vdd": "vdd", "vss": "0"}),
             "xhil hin hi vdd 0 sg13g2_inv_1", "xlol lon lo vdd 0 sg13g2_inv_1",
             "xtail tailx vbtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8", "rtail vdd tailx 1k",
             f".ic v(cpout)={vtune:.6g} v(xlpf.z)={vtune:.6g} v(vtune)={vtune:.6g}",
             "* the detector starts idle (each flop armed, no request), as the pump bench starts it",
             f".ic v(xpfd.bu)={vdd:.6g} v(xpfd.bd)={vdd:.6g} v(xpfd.su)=0 v(xpfd.sd)=0 "
             f"v(xpfd.au)={vdd:.6g} v(xpfd.ad)={vdd:.6g}",
             ".options method=trap rshunt=1e12",
             *tran_control(temp, vectors, tstop, "pfd_tran.txt", start)]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------ measure

def _spectra_of(path, groups, grid):
    names, data = read_raw(path)
    freq, spectra = device_spectra(names, data)
    sums, rest = group_spectra(spectra, groups)
    out = {k: on_grid(freq, s, grid).tolist() for k, s in sums.items()}
    ranked = sorted(spectra.items(), key=lambda kv: -float(np.interp(math.log(1e6), np.log(freq), kv[1])))
    top = [[d, *[float(x) for x in on_grid(freq, s, [f for f in REPORT_FREQS if freq[0] <= f <= freq[-1]] or [grid[0]])]]
           for d, s in ranked[:8]]
    return out, {"top_at_report_freqs": top}


def powered(runner, name, make, outputs=()):
    """Run deck NAME whose operating point is the end of its own switch-on: MAKE(START) gives its text with
    START (model/blocks.py's power_up to SWITCH_ON_STOP in steps of SWITCH_ON_STEPS[0]) ahead of its
    operating point; a switch-on that stops on "timestep too small" runs again in the next steps as NAME_sJ
    (model/blocks.py's switched_on, as its node-load decks). Returns (the run that finished, its output)."""

    def attempt(j):
        run = name if j == 0 else f"{name}_s{j}"
        return run, runner.run(run, make(blocks.power_up(SWITCH_ON_STEPS[j], SWITCH_ON_STOP)), outputs, start=False)
    return blocks.switched_on(attempt, f"deck {name}")


def measure(runner, header, netlist, vdd, temp_c, icp, vtune, freq_hz, window=None):
    """The dict of the interface (module docstring): spectra on FREQ_HZ, the two jitters, the loads, the
    pump's mismatch samples at VTUNE and at each level of WINDOW (the drift window's ends, vtlo and
    vthi; none by default), seconds."""
    started = time.time()
    grid = np.asarray(freq_hz, float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        raise LoopNoiseError("freq_hz must be a list of at least two ascending positive frequencies")
    folder = Path(runner.rundir)
    header_path, netlist_path = folder / "loopn_header.spice", folder / "loopn_cells.spice"
    header_text, cells_text = _text(header), _text(netlist)
    header_path.write_text(header_text)
    netlist_path.write_text(cells_text)
    temp = float(temp_c)
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", header_text)
    if len(found) != 1 or abs(float(found[0]) - float(vdd)) > 1e-9:
        raise LoopNoiseError(f"vdd {vdd} is not the header's one .param vdd ({found})")
    if abs(blocks.header_temp(header_text) - temp) > 1e-9:
        raise LoopNoiseError(f"temp_c {temp} differs from the header's .temp {blocks.header_temp(header_text)}")
    if not getattr(runner, "strict", False):
        raise LoopNoiseError("the loop noise decks need a strict Runner (an operating point fallback fails a deck)")
    fin = N_OP * FREF
    ratio = N_OP - 16
    div_vec = stage_vectors(DIV_STAGES)
    pfd_vec = stage_vectors(PFD_UP + PFD_DN)
    div_stop = DIV_SETTLE + (blocks.DIV_FIRST_MAX + 3) / fin
    pfd_stop = PFD_T0 + PFD_AFTER
    # every operating point is reached without ngspice's fallbacks (runner must be strict): the divider's
    # transient by Newton from its start run's state (run_started; started from its power-down, its nodes
    # held there through the operating point, as the block measurement's divider deck), the decks that
    # hold the pump and its bias cell as the end of their own switch-on (powered: no Newton iteration
    # reaches their operating point, as in the block measurement; the detector's fell back to gmin
    # stepping even from a start run's state)
    newton_decks = [
        ("loopn_div", div_deck(header_path, netlist_path, cells_text, vdd, fin, ratio, div_stop, div_vec), ("div_tran.txt",),
         {"held": ("xdiv.",), "start_text": div_deck(header_path, netlist_path, cells_text, vdd, fin, ratio, div_stop,
                                                      div_vec, power_down=True)}),
    ]
    seeds = pump_samples()
    levels = [float(vtune)] + [float(v) for v in (window or ())]
    powered_decks = [
        # the detector's transient holds the pump and its bias cell too; the transient itself keeps the
        # deck's trapezoidal integration (power_up's Gear is for the switch-on)
        ("loopn_pfd", lambda st: pfd_deck(header_path, netlist_path, cells_text, vdd, icp, vtune, pfd_stop, pfd_vec,
                                          start=[*st, "option method=trap"]), ("pfd_tran.txt",)),
        ("loopn_pump_on", lambda st: pump_deck(header_path, netlist_path, cells_text, icp, vtune, grid, True, start=st), ("pump.raw",)),
        ("loopn_pump_off", lambda st: pump_deck(header_path, netlist_path, cells_text, icp, vtune, grid, False, start=st), ("pump.raw",)),
        ("loopn_idle", lambda st: idle_deck(header_path, netlist_path, cells_text, icp, vtune, grid, start=st), ("vtune.raw", "vbtail.raw")),
        ("loopn_load", lambda st: load_deck(header_path, netlist_path, cells_text, icp, vtune, start=st), ()),
        ("loopn_mm0", lambda st: switch_deck(header_path, netlist_path, cells_text, vdd, icp, levels, start=st), ()),
    ]
    for seed in seeds:
        path = folder / f"loopn_header_seed{seed}.spice"
        path.write_text(mismatch_header(header_text, seed))
        powered_decks.append((f"loopn_mm{seed}", lambda st, path=path: switch_deck(path, netlist_path, cells_text, vdd, icp, levels,
                                                                                 start=st), ()))
    with ThreadPoolExecutor(max_workers=LANES) as lanes:
        futures = {name: lanes.submit(lambda n=name, t=text, o=outputs, k=kw: (n, runner.run(n, t, o, start=True, **k)))
                   for name, text, outputs, kw in newton_decks}
        futures.update({name: lanes.submit(powered, runner, name, make, outputs) for name, make, outputs in powered_decks})
        done = {name: f.result() for name, f in futures.items()}
    run_of = {name: run for name, (run, _) in done.items()}     # the run that finished (powered: NAME or NAME_sJ)
    printed = {name: out for name, (_, out) in done.items()}
    res = {"freq_hz": grid.tolist(), "vdd": float(vdd), "temp_c": temp, "icp": int(icp), "vtune_v": float(vtune)}
    details = {}
    for state in ("on", "off"):
        name = f"loopn_pump_{state}"
        sums, det = _spectra_of(runner.path(run_of[name], "pump.raw"), {"cp": "xcp", "bias": "xbias"}, grid)
        res[f"pump_{state}"] = sums
        det["i_dc_a"] = blocks.print_values(printed[name], ("i(vs)",))["i(vs)"]
        details[f"pump_{state}"] = det
    # the on state's devices by class (module docstring, 1)
    names, data = read_raw(runner.path(run_of["loopn_pump_on"], "pump.raw"))
    freq, white = device_spectra(names, data, white=True)
    _, flick = device_spectra(names, data, flicker=True)
    classes, table = device_classes(freq, white, flick, FREF, {"cp": "xcp", "bias": "xbias"})
    res["pump_on_classes"] = {g: {k: on_grid(freq, v, grid).tolist() for k, v in parts.items()}
                              for g, parts in classes.items()}
    details["pump_on"]["classes"] = table
    loads = blocks.print_values(printed["loopn_load"], ("c_vtune", "g_vtune", "c_cpout", "g_cpout"))
    res["vtune_load_f"], res["cpout_load_f"] = loads["c_vtune"], loads["c_cpout"]
    details["loads"] = loads
    currents = {seed: switch_currents(printed[f"loopn_mm{seed}"], len(levels)) for seed in (0,) + seeds}
    res["pump_mismatch"] = {"levels_v": levels, "nominal": currents[0],
                            "samples": {str(seed): currents[seed] for seed in seeds}}
    sums, det = _spectra_of(runner.path(run_of["loopn_idle"], "vtune.raw"), GROUPS, grid)
    res["lpf_vtune"] = {"lpf": sums["lpf"]}
    det["cp_and_bias_v2_per_hz"] = {"cp": sums["cp"], "bias": sums["bias"]}
    det["hold_current_a"] = blocks.print_values(printed["loopn_idle"], ("i(vhs)",))["i(vhs)"]
    details["lpf_vtune"] = det
    sums, det = _spectra_of(runner.path(run_of["loopn_idle"], "vbtail.raw"), {"bias": "xbias"}, grid)
    res["vbtail"] = {"bias": sums["bias"]}
    details["vbtail"] = det
    div = path_jitter(blocks.read_table(runner.path("loopn_div", "div_tran.txt"), 1 + len(div_vec)),
                      div_vec, DIV_STAGES, vdd, DIV_SETTLE, temp)
    pfd_table = blocks.read_table(runner.path(run_of["loopn_pfd"], "pfd_tran.txt"), 1 + len(pfd_vec))
    up = path_jitter(pfd_table, pfd_vec, PFD_UP, vdd, PFD_T0, temp)
    dn = path_jitter(pfd_table, pfd_vec, PFD_DN, vdd, PFD_T0, temp)
    res["div_jitter_s"] = div["conservative_s"]
    res["pfd_jitter_s"] = math.hypot(up["conservative_s"], dn["conservative_s"])
    res["div_jitter_charge_s"] = div["charge_s"]
    res["pfd_jitter_charge_s"] = math.hypot(up["charge_s"], dn["charge_s"])
    res["jitter_stages"] = {"div": div["stages"], "pfd_up": up["stages"], "pfd_dn": dn["stages"]}
    res["details"] = details
    res["run_seconds"] = {run: runner.seconds.get(run) for run in runner.seconds if run.startswith("loopn_")}
    res["runs"] = run_of
    res["seconds"] = round(time.time() - started, 2)
    check_result(res)
    return res


INTERFACE_KEYS = ("freq_hz", "pump_on", "pump_off", "pump_on_classes", "lpf_vtune", "vbtail", "vtune_load_f",
                  "cpout_load_f", "pump_mismatch", "div_jitter_s", "pfd_jitter_s", "seconds")
PUMP_CLASSES = ("window", "band", "flicker")


def check_result(res):
    """Raise unless RES holds the interface's keys, each spectrum finite, non-negative and on the grid,
    and both jitters finite and positive."""
    missing = [k for k in INTERFACE_KEYS if k not in res]
    if missing:
        raise LoopNoiseError(f"result lacks {missing}")
    n = len(res["freq_hz"])
    for key, parts in (("pump_on", ("cp", "bias")), ("pump_off", ("cp", "bias")), ("lpf_vtune", ("lpf",)), ("vbtail", ("bias",))):
        for part in parts:
            s = np.asarray(res[key].get(part, []), float)
            if s.shape != (n,) or not np.all(np.isfinite(s)) or np.any(s < 0) or not np.any(s > 0):
                raise LoopNoiseError(f"{key}.{part}: need {n} finite non-negative values, not all zero")
    for part in ("cp", "bias"):
        got = res["pump_on_classes"].get(part)
        if not isinstance(got, dict) or sorted(got) != sorted(PUMP_CLASSES):
            raise LoopNoiseError(f"pump_on_classes.{part}: need exactly {PUMP_CLASSES}")
        for kind in PUMP_CLASSES:
            s = np.asarray(got[kind], float)
            if s.shape != (n,) or not np.all(np.isfinite(s)) or np.any(s < 0):
                raise LoopNoiseError(f"pump_on_classes.{part}.{kind}: need {n} finite non-negative values")
    for key in ("div_jitter_s", "pfd_jitter_s"):
        if not (math.isfinite(res[key]) and res[key] > 0):
            raise LoopNoiseError(f"{key} = {res[key]!r} is not a finite positive time")
    for key in ("vtune_load_f", "cpout_load_f"):
        v = res[key]
        if not (isinstance(v, float) and math.isfinite(v) and 0 < v < C_LOAD_MAX):
            raise LoopNoiseError(f"{key} = {v!r} is not a capacitance (F) between 0 and {C_LOAD_MAX:g}")
    mm = res["pump_mismatch"]
    if not (isinstance(mm, dict) and isinstance(mm.get("samples"), dict) and mm["samples"]):
        raise LoopNoiseError("pump_mismatch: no mismatch samples")
    levels = mm.get("levels_v")
    if not (isinstance(levels, list) and levels and all(isinstance(v, float) and math.isfinite(v) for v in levels)):
        raise LoopNoiseError("pump_mismatch: levels_v must be a list of voltages")
    for name, per in [("nominal", mm.get("nominal"))] + list(mm["samples"].items()):
        if not isinstance(per, list) or len(per) != len(levels):
            raise LoopNoiseError(f"pump_mismatch {name}: need one set of currents at each of {len(levels)} levels")
        for v in per:
            if not isinstance(v, dict) or sorted(v) != ["i_both", "i_dn", "i_up"]:
                raise LoopNoiseError(f"pump_mismatch {name}: need i_up, i_dn and i_both")
            if not all(isinstance(v[k], float) and math.isfinite(v[k]) for k in v) or not (v["i_up"] > 0 and v["i_dn"] > 0):
                raise LoopNoiseError(f"pump_mismatch {name}: {v!r} are not the pump's currents (up and down positive)")


# ------------------------------------------------------------------------------------------ command

def report_lines(res):
    grid = np.asarray(res["freq_hz"])
    freqs = [f for f in REPORT_FREQS if grid[0] <= f <= grid[-1]]
    lines = [f"loop noise at {res['temp_c']:g} C, vdd {res['vdd']:g} V, icp {res['icp']}, vtune {res['vtune_v']:g} V "
             f"(transistors; model estimate inputs from .noise and simulated edges)",
             "spectrum            unit      " + "".join(f"{f:>12.0e}" for f in freqs)]
    for key, parts, unit in (("pump_on", ("cp", "bias"), "A^2/Hz"), ("pump_off", ("cp", "bias"), "A^2/Hz"),
                             ("lpf_vtune", ("lpf",), "V^2/Hz"), ("vbtail", ("bias",), "V^2/Hz")):
        for part in parts:
            vals = np.exp(np.interp(np.log(freqs), np.log(grid), np.log(np.maximum(res[key][part], 1e-300))))
            lines.append(f"{key + '.' + part:<20}{unit:<10}" + "".join(f"{v:>12.3e}" for v in vals))
    for part in ("cp", "bias"):
        for kind in PUMP_CLASSES:
            vals = np.exp(np.interp(np.log(freqs), np.log(grid), np.log(np.maximum(res["pump_on_classes"][part][kind], 1e-300))))
            lines.append(f"{'on.' + part + '.' + kind:<20}{'A^2/Hz':<10}" + "".join(f"{v:>12.3e}" for v in vals))
    lines.append(f"vtune_load_f = {res['vtune_load_f']:.4e}   cpout_load_f = {res['cpout_load_f']:.4e}")
    mm = res["pump_mismatch"]
    def pct(c):
        return 100 * (c["i_up"] - c["i_dn"]) / ((c["i_up"] + c["i_dn"]) / 2)
    for k, level in enumerate(mm["levels_v"]):
        lines.append(f"pump up - down (each alone) over their mean at {level:.3f} V: nominal {pct(mm['nominal'][k]):+.2f} %; "
                     "samples " + ", ".join(f"{s} {pct(v[k]):+.2f}" for s, v in mm["samples"].items()) + " %")
    lines.append(f"div_jitter_s = {res['div_jitter_s']:.4e}   (charge estimate {res['div_jitter_charge_s']:.4e})")
    lines.append(f"pfd_jitter_s = {res['pfd_jitter_s']:.4e}   (charge estimate {res['pfd_jitter_charge_s']:.4e})")
    lines.append(f"seconds = {res['seconds']:.1f}")
    return lines


def main(argv):
    """python3 tools/loop_noise.py CORNER RUNDIR [--icp N] [--vtune V] [--window VTLO VTHI]: prepares the
    corner with tools/sim.py, measures on a grid of 20 points a decade from 10 kHz to 75 MHz, writes
    RUNDIR/loop_noise.json and prints the spectra at 10 kHz, 100 kHz, 1 MHz, 10 MHz, the classes' parts,
    the loads, the pump's mismatch samples and the jitters. Default vtune 0.6 V; default icp the
    band-to-icp table's code (rtl/regs.sv) for band 16; the mismatch samples at vtune alone unless
    --window gives the drift window's ends too."""
    import argparse
    import sim
    ap = argparse.ArgumentParser(prog="loop_noise.py")
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--icp", type=int)
    ap.add_argument("--vtune", type=float, default=0.6)
    ap.add_argument("--window", type=float, nargs=2, metavar=("VTLO", "VTHI"),
                    help="the drift window's ends, where the pump's mismatch samples are also measured")
    a = ap.parse_args(argv[1:])
    if a.icp is None:
        import logic_twin
        a.icp = int(logic_twin.ICP_TABLE[16])
    rundir = Path(a.rundir)
    sim.prepare(a.corner, rundir)
    entry = sim.corner(a.corner)
    header = (rundir / "header.spice").read_text()
    grid = np.logspace(4, math.log10(75e6), int(round(math.log10(75e6 / 1e4) * FREQ_PER_DEC)) + 1)
    with blocks.Runner(rundir, jobs=LANES, strict=True) as runner:
        res = measure(runner, header, (rundir / "cells.spice").read_text(), float(entry["vdd"]),
                      blocks.header_temp(header), a.icp, a.vtune, grid.tolist(), window=a.window)
    (rundir / "loop_noise.json").write_text(json.dumps(res, indent=1) + "\n")
    print("\n".join(report_lines(res)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
