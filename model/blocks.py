"""Block simulations at one corner for the edge-by-edge loop model: the "params" dict.

    params = measure(header, netlist, rundir, corner, vdd)

HEADER and NETLIST are the sign-off header and leaf-cell netlist of the corner ($SIGNOFF_HEADER and
$SIGNOFF_NETLIST, or the header.spice and cells.spice that tools/sim.py's prepare() writes); the levels
above the leaf cells come from spice/*.spice of this tree, included by path. Every figure is read from
an ngspice run of that netlist in RUNDIR, one process at a time, one thread each; a failed run, an
ngspice error word, a missing or garbled output or a measurement that can't be made raises BlockError.
Nothing is defaulted.

What is run (the run time of each part goes to RUNDIR/blocks_log.json beside the figures it used):

1. VCO: spice/vco.spice with its leaf cells, its tail biased by the bias cell's vbtail (pd low) as in
   the loop, loaded by buf (clk and clkb each with a 20 fF cap_cmim), a start-up kick into the tank,
   trap with at most 5 ps a step (50 a cycle or more). Band, fine and vtune codes change inside one
   transient, each setting holding for a window whose first part settles (band change: 3 ns, as the
   coarse bank's plates rise through their pull-ups; fine change 3 ns; vtune change 0.4 ns) and whose
   rest is measured from the rising zero crossings of v(outp)-v(outn) (tools/vco_measure.py).
   a. Coarse pass at the corner temperature: bands 0, 8, 16, 24 and 31 at 0.6 V. 1/f^2 is close to
      linear in the code (a binary capacitor bank), so interpolating 1/f^2 predicts every band.
   b. At the corner temperature: the predicted bands whose frequency at vmid lies within the output
      range 3.51..3.69 GHz, plus one beyond each end, at vtune 0.3, 0.45, 0.6, 0.75, 0.9 V (fine 8),
      and fine 9 then fine 7 at 0.6 V on the band nearest 3.60 GHz, right after that band's own
      windows (its coarse plates settled, so their slow rise does not bias the unit). The bands kept
      ("vco.bands") are those whose measured frequency at vmid lies in the range plus one beyond each
      end; where the bands run do not reach one beyond an end, two more on that side run in one more
      transient.
   c. The kept bands at the same tuning voltages at -40 C and 105 C (whichever are not the corner's
      own), one transient each, with the same schedule. The temperature is set by `option temp=T` in
      the deck's control block, after the header's .temp (a `.options temp=` card does not override
      the header's .temp in ngspice 45, the frequency stays that of the header's temperature; the
      control-block option gives the frequency of a header written at T to the last digit).
   fine_unit_hz = (f(fine 9) - f(fine 7)) / 2 at the corner temperature.
2. Pump: every code of icp_codes (1..7) up and down, each switch held on by kit tie cells, the output
   held by a swept source from 0.3 to 0.9 V (one DC sweep over copies of bias + cp, each copy with its
   own bias cell, as the pump bench's current deck has it); both currents positive. The overlap: pfd,
   cp, lpf and bias as in the pump bench (150 MHz ref and fb from pulse sources with 40 ps edges
   through 50 ohm into kit inverters), zero offset; the time both up and dn are above vdd/2 in each
   reference cycle, averaged over the measured cycles.
3. Filter: an .ac run of the lpf cell alone, driven by an AC current into `in` (its DC level set by a
   1 Tohm resistor from vdd/2, included in the fit), 1 kHz to 300 MHz; a least-squares fit of R1, C1,
   C2, R3, C3 of the cell's topology (model/loop_design.py) to vtune/in and the input impedance; the
   fit's residual must stay under FIT_RMS_MAX (log-magnitude and phase, both responses). C3 is the
   cell's own (its capacitors and wire load), without the varactor and monitor input on vtune.
4. Bias: an operating point of the bias cell loaded as in the loop (spice/pll.spice): the pump on vbn,
   vbp and vmid (icp 3, switches off, output held at vdd/2), the coil and vco_core on vbtail, the
   window monitor on vthi and vtlo (its vtune at vdd/2, its clock low), pd low.
5. Divider: spice/div.spice with its tspc23 cells, driven by buf from a differential sine through
   75 ohm a side, fb loaded by two kit flops and a kit buffer, the ratio stepping once per fb period
   from a counter so that every ratio 20..29 is judged (as the div bench does), trap with at most 1/50
   of an input period a step. A bisection is too slow here (one run takes 4 to 5 minutes of one core),
   so fmax_hz is the highest of 1.10x and 1.05x the VCO's highest measured frequency (over every
   band, tuning voltage and temperature run) at which the divider divides right at every ratio: 1.10x
   runs first, 1.05x only if it fails, and if both fail the measurement raises. It is therefore a lower
   bound of the divider's limit, not the limit itself.

The VCO's tail is biased by the bias cell's own vbtail at every temperature, as in the loop, so its
temperature coefficient holds the bias cell's drift as well as the tank's and the core's.
"""
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import edges  # noqa: E402
import vco_measure as vm  # noqa: E402

FREF = 150e6
F_LOW, F_HIGH, F_CENTRE = 3.51e9, 3.69e9, 3.60e9
TEMPS_EXTRA = (-40.0, 105.0)
VTUNES = (0.3, 0.45, 0.6, 0.75, 0.9)
VT_COARSE = 0.6
COARSE_BANDS = (0, 8, 16, 24, 31)
FINE_MID = 8
ICP_CODES = (1, 2, 3, 4, 5, 6, 7)
VOUT_START, VOUT_STOP, VOUT_STEP = 0.3, 0.9, 0.05
ERROR_WORDS = ("error", "timestep too small", "no such command", "fatal")
# Not an error: "Warning: singular matrix" in an operating point that gmin stepping then solves (the
# bias cell's resistor ladder at slow, -40 C); such warnings go to the log (a failed operating point
# ends in an error line or leaves no output, and raises).
NOTE_WORDS = ("singular matrix", "gmin stepping failed", "source stepping")
FIT_RMS_MAX = 0.01        # rms of the fit's log-magnitude and phase (rad) residuals

# VCO windows (length, settle), s; a setting is (band, fine, vtune, length, settle)
VCO_START = 4e-9
VCO_STEP = 5e-12
VCO_EDGE = 30e-12
COARSE_WINDOW = (3.5e-9, 2.5e-9)     # coarse pass: a band change, 1 ns measured (for choosing bands)
BAND_WINDOW = (4.0e-9, 3.0e-9)       # first window after a band change
TUNE_WINDOW = (1.4e-9, 0.4e-9)       # a vtune change on the same band (about 3.5 cycles measured)
FINE_WINDOW = (6.0e-9, 3.0e-9)       # a fine change (fine unit: 3 ns, about 10 cycles, measured)
VCO_MIN_CYCLES = 2

# pump detector drive (as benches/pump.py)
PERIOD = 1 / FREF
PFD_EDGE, PFD_RSRC, PFD_T0 = 40e-12, 50, 1.0e-9
OVERLAP_SETTLE, OVERLAP_CYCLES = 1, 2

# divider drive (as benches/div.py)
DIV_AMP, DIV_RSRC, DIV_PERIODS = 0.5, 75, 12
DIV_SLACK = 28           # input periods of start-up and margin (at 4.1 GHz, typical, the last judged edge is 5 ns from the end)
DIV_FACTORS = (1.10, 1.05)


class BlockError(RuntimeError):
    """A block figure could not be measured: a failed run, an error word, a missing or garbled output."""


# ------------------------------------------------------------------------------------------ running

def subckt_ports(text, name):
    """Port names of `.subckt NAME ...` in a SPICE text (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", joined)
    if len(found) != 1:
        raise BlockError(f"{len(found)} definitions of .subckt {name}, need exactly one")
    return [p for p in found[0].split() if "=" not in p]


def instance(line_name, cell, ports, nets):
    """An X line connecting each port of CELL to nets[port]; a port without a net raises."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BlockError(f"no net for port(s) {', '.join(missing)} of {cell}")
    return f"{line_name} {' '.join(nets[p] for p in ports)} {cell}"


def bus_width(ports, bus):
    """Width of bus BUS[k] among PORTS; the bits must run k = width-1 .. 0."""
    bits = [int(m.group(1)) for p in ports if (m := re.fullmatch(rf"{re.escape(bus)}\[(\d+)\]", p))]
    if not bits or sorted(bits) != list(range(len(bits))):
        raise BlockError(f"bus {bus} of ports {ports} is not a whole bus")
    return len(bits)


def header_temp(header_text):
    """The temperature of a header (its .temp card)."""
    found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)\s*$", header_text)
    if len(found) != 1:
        raise BlockError(f"the header has {len(found)} .temp cards, need exactly one")
    return float(found[0])


def check_output(text, what):
    """Raise on an ngspice error word in its printed output."""
    for line in text.splitlines():
        low = line.lower()
        if any(word in low for word in ERROR_WORDS):
            raise BlockError(f"ngspice reported '{line.strip()}' {what}")


class Runner:
    """Runs decks in one folder, one ngspice process at a time, and keeps the time of each."""

    def __init__(self, rundir):
        self.rundir = Path(rundir)
        self.rundir.mkdir(parents=True, exist_ok=True)
        self.env = dict(os.environ)
        if not (self.rundir / ".spiceinit").is_file() and not (
                self.env.get("SPICE_USERINIT_DIR") and Path(self.env["SPICE_USERINIT_DIR"], ".spiceinit").is_file()):
            models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
            osdi = sorted(models.glob("*.osdi"))
            if not osdi:
                raise BlockError(f"no compiled models in {models}")
            (self.rundir / ".spiceinit").write_text(
                "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(f"osdi {p}\n" for p in osdi))
        self.seconds = {}
        self.notes = {}

    def run(self, name, text, outputs=()):
        """Run deck NAME.sp; returns its printed output. Each file in OUTPUTS must be written anew."""
        deck = self.rundir / f"{name}.sp"
        deck.write_text(text)
        for out in outputs:
            (self.rundir / out).unlink(missing_ok=True)
        started = time.time()
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.rundir, env=self.env,
                                  capture_output=True, text=True)
        except FileNotFoundError as err:
            raise BlockError(f"ngspice is not installed: {err}") from err
        self.seconds[name] = round(time.time() - started, 2)
        out = done.stdout + done.stderr
        (self.rundir / f"{name}.log").write_text(out)
        if done.returncode != 0:
            raise BlockError(f"ngspice exited {done.returncode} on {deck} (see {name}.log)")
        check_output(out, f"on {deck}")
        notes = [line.strip() for line in out.splitlines() if any(w in line.lower() for w in NOTE_WORDS)]
        if notes:
            self.notes[name] = notes
        for path in outputs:
            if not (self.rundir / path).is_file():
                raise BlockError(f"ngspice wrote no {path} on {deck}")
        return out


def control_head(temp=None):
    lines = ["set num_threads=1"]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    return lines


def read_text(path):
    """The text of a netlist or deck file; a missing one raises BlockError."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no file {path}")
    return path.read_text()


def read_table(path, columns):
    """A wrdata file written with wr_singlescale: a numeric table of COLUMNS columns, at least 2 rows."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no output file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise BlockError(f"{path}:{number}: not numbers: {line[:60]!r}") from None
        if len(values) != columns:
            raise BlockError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise BlockError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: non-finite values")
    return data


def print_values(text, names):
    """Values printed by ngspice as `name = number` for each of NAMES (each exactly once)."""
    out = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if len(found) != 1:
            raise BlockError(f"{len(found)} values printed for {name}, need exactly one")
        value = float(found[0])
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite")
        out[name] = value
    return out


# ------------------------------------------------------------------------------------------ VCO

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(values, starts, edge):
    """PWL points of a value that holds values[k] from starts[k] on."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points += [(starts[k], values[k - 1]), (starts[k] + edge, values[k])]
    return points


def timeline(settings):
    """Start of each window and the end of the last."""
    starts, t = [], VCO_START
    for s in settings:
        starts.append(t)
        t += s[3]
    return starts, t


def vco_schedule(bands, vtunes, band_window=BAND_WINDOW):
    """Bands ascending, the tuning voltages up on one band and down on the next (no vtune jump at a band change)."""
    settings = []
    for k, band in enumerate(bands):
        order = list(vtunes) if k % 2 == 0 else list(reversed(vtunes))
        for j, v in enumerate(order):
            settings.append((band, FINE_MID, v) + (band_window if j == 0 else TUNE_WINDOW))
    return settings


def vco_deck(header, netlist, settings, vdd, temp, nband, nfine):
    starts, stop = timeline(settings)
    lines = [f"* block measurement: VCO, {len(settings)} windows, {stop * 1e9:g} ns, {temp:g} C",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/vco.spice"}"',
             "vddv vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vddbuf vddbuf 0 {vdd}",
             "* tail: vbtail from the bias cell itself (pd low), as in the loop: the 100 uA stand-in of the",
             "* vco bench runs the tank 0.18% slower at typical (notes/blocks-vco-tail-bias.md)",
             "xtielo zero vddb 0 sg13g2_tielo",
             instance("xbias", "bias", subckt_ports(read_text(netlist), "bias"),
                      {**bias_nets(), "vdd": "vddb"}),
             f"vt vtune 0 {pwl(steps([s[2] for s in settings], starts, 50e-12))}"]
    names = {}
    for prefix, width, index in (("b", nband, 0), ("f", nfine, 1)):
        for k in range(width):
            values = [vdd if (s[index] >> k) & 1 else 0.0 for s in settings]
            lines.append(f"v{prefix}{k} {prefix}{k} 0 {pwl(steps(values, starts, VCO_EDGE))}")
            names[f"{'band' if prefix == 'b' else 'fine'}[{k}]"] = f"{prefix}{k}"
    ports = subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    nets = {"outp": "outp", "outn": "outn", "vtune": "vtune", "vbtail": "vbtail", "vdd": "vdd", "vss": "0", **names}
    lines += [instance("xvco", "vco", ports, nets),
              "* load: the output buffer, clk and clkb each with about 20 fF (divider input, clock pin)",
              "xbuf outp outn clk clkb vddbuf 0 buf",
              "xlc clk 0 cap_cmim w=3.6u l=3.6u", "xlcb clkb 0 cap_cmim w=3.6u l=3.6u",
              "* start-up kick into the tank (a bench stimulus: a real start grows from noise)",
              "ikick outn outp pulse(0 2m 0.1n 20p 20p 100p)",
              ".options method=trap",
              ".control", *control_head(temp), "set wr_singlescale", "save outp outn",
              f"tran {VCO_STEP:g} {stop + 20e-12:.6e} 0 {VCO_STEP:g}",
              "let vd = v(outp)-v(outn)", "wrdata vco.txt vd", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vco_frequencies(t, vd, settings):
    """Frequency of each window from the rising zero crossings after its settling part."""
    starts, _ = timeline(settings)
    out = []
    for s, start in zip(settings, starts):
        try:
            out.append(vm.window_frequency(t, vd, start + s[4], start + s[3], min_cycles=VCO_MIN_CYCLES))
        except vm.MeasureError as err:
            raise BlockError(f"VCO band {s[0]} fine {s[1]} vtune {s[2]}: {err}") from err
    return out


def run_vco(runner, name, header, netlist, settings, vdd, temp, widths):
    runner.run(name, vco_deck(header, netlist, settings, vdd, temp, *widths), outputs=("vco.txt",))
    wave = runner.rundir / f"{name}.txt"
    (runner.rundir / "vco.txt").replace(wave)
    try:
        t, vd = vm.load_wave(wave, columns=2)
    except vm.MeasureError as err:
        raise BlockError(str(err)) from err
    return vco_frequencies(t, vd, settings)


def predict_bands(codes, freqs, nbands):
    """Frequency of every band 0..nbands-1 from a few, interpolating 1/f^2 linearly in the code."""
    codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
    if codes.size < 2 or np.any(np.diff(codes) <= 0) or np.any(freqs <= 0) or not np.all(np.isfinite(freqs)):
        raise BlockError("band prediction needs ascending codes and positive frequencies")
    inv = 1 / freqs ** 2
    if not (np.all(np.diff(inv) < 0) or np.all(np.diff(inv) > 0)):
        raise BlockError(f"the coarse bank is not monotonic in code: {freqs}")
    return 1 / np.sqrt(np.interp(np.arange(nbands), codes, inv))


def bands_in_range(f_at_vmid, bands, low=F_LOW, high=F_HIGH, beyond=1, top=31):
    """Bands (ascending codes, frequencies rising with the code) whose frequency lies within
    [low, high], plus BEYOND bands on each side where the bank has them (code 0 to TOP)."""
    f = np.asarray(f_at_vmid, float)
    bands = [int(b) for b in bands]
    if f.size != len(bands) or f.size < 2:
        raise BlockError("one frequency per band needed")
    if np.any(np.diff(bands) != 1):
        raise BlockError(f"bands {bands} are not consecutive codes")
    if not np.all(np.diff(f) > 0):
        raise BlockError(f"band frequencies do not rise with the code: {f}")
    inside = [k for k in range(len(bands)) if low <= f[k] <= high]
    if not inside:
        # no band within the range (it would lie between two bands): the band just above it
        above = np.nonzero(f > high)[0]
        if above.size == 0 or above[0] == 0:
            raise BlockError(f"no band covers {low / 1e9:.3f}..{high / 1e9:.3f} GHz: {f / 1e9}")
        inside = [int(above[0])]
    first, last = inside[0] - beyond, inside[-1] + beyond
    if first < 0 and bands[0] > 0 or last >= len(bands) and bands[-1] < top:
        raise BlockError(f"the bands measured ({bands[0]}..{bands[-1]}) do not reach {beyond} beyond each end of the range")
    return bands[max(first, 0):min(last, len(bands) - 1) + 1]


def interp_at(x, xs, ys):
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if not xs[0] <= x <= xs[-1]:
        raise BlockError(f"{x} lies outside {xs[0]}..{xs[-1]}")
    return float(np.interp(x, xs, ys))


def measure_vco(runner, header, netlist, vdd, corner_temp, vmid, log, temps_extra=TEMPS_EXTRA):
    vco_ports = subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    widths = (bus_width(vco_ports, "band"), bus_width(vco_ports, "fine"))
    nbands = 2 ** widths[0]
    coarse = [b for b in COARSE_BANDS if b < nbands]
    # a. coarse pass
    settings = [(b, FINE_MID, VT_COARSE) + COARSE_WINDOW for b in coarse]
    f_coarse = run_vco(runner, "vco_coarse", header, netlist, settings, vdd, corner_temp, widths)
    predicted = predict_bands(coarse, f_coarse, nbands)
    log["vco_coarse_hz"] = dict(zip(map(str, coarse), f_coarse))
    guess = bands_in_range(predicted, range(nbands), beyond=1, top=nbands - 1)
    mid_band = int(np.argmin(np.abs(predicted - F_CENTRE)))
    vt = list(VTUNES)
    # b. the corner temperature; the fine unit on the middle band right after its own windows, when its
    #    coarse plates have settled for as long as those windows last
    settings = vco_schedule(guess, vt)
    if mid_band not in guess:
        raise BlockError(f"the middle band {mid_band} is not among the bands run {guess}")
    at = max(k for k, s in enumerate(settings) if s[0] == mid_band) + 1
    fine_settings = [(mid_band, FINE_MID + 1, VT_COARSE) + FINE_WINDOW, (mid_band, FINE_MID - 1, VT_COARSE) + FINE_WINDOW]
    f_all = run_vco(runner, "vco_t0", header, netlist, settings[:at] + fine_settings + settings[at:], vdd, corner_temp, widths)
    f_fine9, f_fine7 = f_all[at], f_all[at + 1]
    table = {(s[0], s[2]): f for s, f in zip(settings, f_all[:at] + f_all[at + 2:])}
    fine_unit = (f_fine9 - f_fine7) / 2
    if not (math.isfinite(fine_unit) and fine_unit != 0):
        raise BlockError(f"fine unit not measured: {f_fine9} and {f_fine7} Hz")
    # a band beyond each end must have been run: extend the bands run where the prediction fell short
    for round_ in range(4):
        run_bands = sorted({b for b, _ in table})
        f_vmid = [interp_at(vmid, vt, [table[(b, v)] for v in vt]) for b in run_bands]
        more = []
        if f_vmid[0] >= F_LOW and run_bands[0] > 0:
            more += [b for b in (run_bands[0] - 2, run_bands[0] - 1) if b >= 0]
        if f_vmid[-1] <= F_HIGH and run_bands[-1] < nbands - 1:
            more += [b for b in (run_bands[-1] + 1, run_bands[-1] + 2) if b < nbands]
        if not more:
            break
        if round_ == 3:
            raise BlockError(f"bands {run_bands} do not reach a band beyond each end of the range")
        extra = vco_schedule(sorted(more), vt)
        f_extra = run_vco(runner, f"vco_t0_more{round_}", header, netlist, extra, vdd, corner_temp, widths)
        table.update({(s[0], s[2]): f for s, f in zip(extra, f_extra)})
    log["vco_bands_run"] = run_bands
    kept = bands_in_range(f_vmid, run_bands, beyond=1, top=nbands - 1)
    temps = sorted({float(corner_temp), *temps_extra})
    grid = {float(corner_temp): [[table[(b, v)] for v in vt] for b in kept]}
    # c. the other temperatures, the same schedule on the kept bands
    settings = vco_schedule(kept, vt)
    for temp in temps:
        if temp in grid:
            continue
        f_t = run_vco(runner, f"vco_t{temp:+.0f}", header, netlist, settings, vdd, temp, widths)
        tab = {(s[0], s[2]): f for s, f in zip(settings, f_t)}
        grid[temp] = [[tab[(b, v)] for v in vt] for b in kept]
    log["vco_mid_band"] = mid_band
    log["vco_fine_hz"] = {"fine9": f_fine9, "fine7": f_fine7, "band": mid_band, "vtune": VT_COARSE}
    return {"temps_c": temps, "bands": [int(b) for b in kept], "vtune_v": vt,
            "f_hz": [grid[t] for t in temps], "fine_mid": FINE_MID, "fine_unit_hz": float(fine_unit)}


# ------------------------------------------------------------------------------------------ pump

def cp_nets(cp_ports, icp, up_on, dn_on, out, vbn="vbn", vbp="vbp", vmid="vmid", preset="zero", suffix=""):
    width = bus_width(cp_ports, "icp")
    if not 0 <= icp < 2 ** width:
        raise BlockError(f"icp code {icp} does not fit {width} bits")
    nets = {"up": "one" if up_on else "zero", "upb": "zero" if up_on else "one",
            "dn": "one" if dn_on else "zero", "dnb": "zero" if dn_on else "one",
            "preset": preset, "vbn": vbn + suffix, "vbp": vbp + suffix, "vmid": vmid + suffix,
            "out": out, "vdd": "vdd", "vss": "0"}
    for k in range(width):
        nets[f"icp[{k}]"] = "one" if (icp >> k) & 1 else "zero"
    return nets


def bias_nets(suffix=""):
    return {"pd": "zero", "vbn": "vbn" + suffix, "vbp": "vbp" + suffix, "vbtail": "vbtail" + suffix,
            "vmid": "vmid" + suffix, "vthi": "vthi" + suffix, "vtlo": "vtlo" + suffix, "vdd": "vdd", "vss": "0"}


def pump_current_deck(header, netlist, cells_text, codes):
    cp_ports, bias_ports = subckt_ports(cells_text, "cp"), subckt_ports(cells_text, "bias")
    lines = ["* block measurement: pump currents against the output voltage, one copy of bias + cp a setting",
             f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
             "xtiehi one vdd 0 sg13g2_tiehi", "xtielo zero vdd 0 sg13g2_tielo",
             f"vo vo 0 {VOUT_START}"]
    names = []
    for code in codes:
        for mode in ("up", "dn"):
            s = f"_{mode}{code}"
            lines += [instance(f"xbias{s}", "bias", bias_ports, bias_nets(s)),
                      instance(f"xcp{s}", "cp", cp_ports, cp_nets(cp_ports, code, mode == "up", mode == "dn", f"out{s}", suffix=s)),
                      f"vs{s} out{s} vo 0",
                      "* the tail bias sees the VCO's tail mirror, as in the pump bench",
                      f"xtail{s} tailx{s} vbtail{s} 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8", f"rtail{s} vdd tailx{s} 1k"]
            names.append(f"i(vs{s})")
    lines += [".control", *control_head(), "set wr_singlescale",
              f"dc vo {VOUT_START} {VOUT_STOP + VOUT_STEP / 2:.4f} {VOUT_STEP}",
              "wrdata pump_i.txt " + " ".join(names), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(table, codes):
    """(vout, i_up[code][vout], i_dn[code][vout]) from the DC sweep table: vout then i(vs) for (code, up), (code, dn).

    i(vs) is the current from the pump's output into the held node: positive when the pump sources (up),
    negative when it sinks (down). Both are returned positive; a current of the wrong sign raises."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 1 + 2 * len(codes):
        raise BlockError(f"pump table of shape {table.shape}, expected {1 + 2 * len(codes)} columns")
    vout = table[:, 0]
    if np.any(np.diff(vout) <= 0):
        raise BlockError("pump sweep voltages do not rise")
    up = table[:, 1::2].T
    dn = -table[:, 2::2].T
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BlockError("a pump current has the wrong sign (or is zero)")
    return vout, up, dn


def overlap_deck(header, netlist, cells_text, vdd, icp=3):
    cp_ports, bias_ports = subckt_ports(cells_text, "cp"), subckt_ports(cells_text, "bias")
    pfd_ports, lpf_ports = subckt_ports(cells_text, "pfd"), subckt_ports(cells_text, "lpf")
    t2 = PFD_T0 + (OVERLAP_SETTLE + OVERLAP_CYCLES + 0.5) * PERIOD
    nets = cp_nets(cp_ports, icp, False, False, "cpout")
    nets.update({"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"})
    half = PERIOD / 2 - PFD_EDGE
    lines = ["* block measurement: detector up/dn overlap at zero offset, as the pump bench drives it",
             f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
             "xtiehi one vdd 0 sg13g2_tiehi", "xtielo zero vdd 0 sg13g2_tielo",
             f"vref refs 0 pulse(0 {{vdd}} {PFD_T0:.6e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} {half:.6e} {PERIOD:.6e})",
             f"vfb fbs 0 pulse(0 {{vdd}} {PFD_T0:.6e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} {half:.6e} {PERIOD:.6e})",
             f"rref refs ref0 {PFD_RSRC}", f"rfb fbs fb0 {PFD_RSRC}",
             "xir1 ref1 ref0 vdd 0 sg13g2_inv_1", "xir2 ref ref1 vdd 0 sg13g2_inv_2",
             "xif1 fb1 fb0 vdd 0 sg13g2_inv_1", "xif2 fb fb1 vdd 0 sg13g2_inv_2",
             instance("xbias", "bias", bias_ports, bias_nets()),
             instance("xpfd", "pfd", pfd_ports, {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                                 "dnb": "dnb", "vdd": "vdd", "vss": "0"}),
             instance("xcp", "cp", cp_ports, nets),
             instance("xlpf", "lpf", lpf_ports, {"in": "cpout", "vtune": "vtune", "vss": "0"}),
             "xtail tailx vbtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8", "rtail vdd tailx 1k",
             f".ic v(cpout)={vdd / 2:.4f} v(xlpf.z)={vdd / 2:.4f} v(vtune)={vdd / 2:.4f}",
             ".options method=trap reltol=1e-3 chgtol=1e-16",
             ".control", *control_head(), "set wr_singlescale", "save up dn",
             f"tran 5p {t2:.6e} 0 10p", "wrdata overlap.txt v(up) v(dn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def high_intervals(t, v, level):
    """(start, end) of each interval in which v is above LEVEL, from interpolated crossings; an interval
    cut by the start or the end of the record is left out."""
    rises = edges.crossings(t, v, level, "rise")
    falls = edges.crossings(t, v, level, "fall")
    out = []
    for r in rises:
        later = falls[falls > r]
        if later.size:
            out.append((float(r), float(later[0])))
    return out


def overlap_per_cycle(t, up, dn, level, t_from, period, cycles):
    """Time both UP and DN are above LEVEL in each of CYCLES periods from T_FROM (a list, s)."""
    t = np.asarray(t, float)
    if t.size < 3 or t[0] > t_from or t[-1] < t_from + cycles * period:
        raise BlockError("the record does not hold the cycles to measure")
    iu, idn = high_intervals(t, up, level), high_intervals(t, dn, level)
    out = []
    for k in range(cycles):
        a, b = t_from + k * period, t_from + (k + 1) * period
        both = 0.0
        for u0, u1 in iu:
            for d0, d1 in idn:
                lo, hi = max(u0, d0, a), min(u1, d1, b)
                if hi > lo:
                    both += hi - lo
        if both <= 0:
            raise BlockError(f"up and dn are never on together in the cycle from {a:.4g} s")
        out.append(both)
    return out


def measure_pump(runner, header, netlist, cells_text, vdd, log):
    runner.run("pump_i", pump_current_deck(header, netlist, cells_text, ICP_CODES), outputs=("pump_i.txt",))
    vout, up, dn = pump_currents(read_table(runner.rundir / "pump_i.txt", 1 + 2 * len(ICP_CODES)), ICP_CODES)
    runner.run("overlap", overlap_deck(header, netlist, cells_text, vdd), outputs=("overlap.txt",))
    data = read_table(runner.rundir / "overlap.txt", 3)
    t_from = PFD_T0 + (OVERLAP_SETTLE - 0.25) * PERIOD
    per = overlap_per_cycle(data[:, 0], data[:, 1], data[:, 2], vdd / 2, t_from, PERIOD, OVERLAP_CYCLES)
    if max(per) - min(per) > 0.05 * max(per):
        raise BlockError(f"the overlap varies from cycle to cycle: {per}")
    log["overlap_per_cycle_s"] = per
    return {"icp_codes": list(ICP_CODES), "vout_v": [round(float(v), 4) for v in vout],
            "i_up_a": up.tolist(), "i_dn_a": dn.tolist(), "overlap_s": float(np.mean(per))}


# ------------------------------------------------------------------------------------------ filter

RBIAS = 1e12


def filter_response(f, r1, c1, c2, r3, c3, rbias=RBIAS):
    """(Zin, H) of the lpf topology at frequencies F (Hz): Zin = v(in)/i(in), H = v(vtune)/v(in)."""
    s = 2j * np.pi * np.asarray(f, float)
    y = s * c1 + 1 / (r1 + 1 / (s * c2)) + 1 / (r3 + 1 / (s * c3)) + 1 / rbias
    return 1 / y, 1 / (1 + s * r3 * c3)


def _residual(x, f, zin, h):
    zm, hm = filter_response(f, *np.exp(x))
    rz, rh = np.log(zin / zm), np.log(h / hm)
    return np.concatenate([rz.real, rz.imag, rh.real, rh.imag])


def fit_filter(f, zin, h):
    """R1, C1, C2, R3, C3 (and the rms residual) fitted to Zin and H of the lpf topology.

    Starts from values read off the responses themselves: R3 C3 from H, the total capacitance from Zin
    at the lowest frequency, C1 and 1/R1 + 1/R3 from Zin at the highest; a few splits of R1 and R3."""
    from scipy.optimize import least_squares
    f, zin, h = (np.asarray(x) for x in (f, zin, h))
    if f.ndim != 1 or f.size < 10 or zin.shape != f.shape or h.shape != f.shape:
        raise BlockError("filter fit needs at least 10 frequencies with Zin and H at each")
    if not (np.all(np.isfinite(zin)) and np.all(np.isfinite(h)) and np.all(f > 0)):
        raise BlockError("filter response holds non-finite values")
    w = 2 * np.pi * f
    band = (np.abs(h) > 0.05) & (np.abs(h) < 0.98)
    if np.count_nonzero(band) < 2:
        raise BlockError("vtune/in does not roll off within the frequencies run")
    tau3 = float(np.median((1 / h[band] - 1).imag / w[band]))
    y = 1 / zin - 1 / RBIAS
    ctot = float(y[0].imag / w[0])
    c1 = float(y[-1].imag / w[-1])
    ginf = float(y[-1].real)
    if not (tau3 > 0 and ctot > 0 and c1 > 0 and ginf > 0 and ctot > c1):
        raise BlockError(f"filter response has no sensible start: tau3 {tau3}, Ctot {ctot}, C1 {c1}, G {ginf}")
    best = None
    for share in (0.25, 0.5, 0.75):
        r1, r3 = 1 / (share * ginf), 1 / ((1 - share) * ginf)
        c3 = tau3 / r3
        c2 = max(ctot - c1 - c3, 0.01 * ctot)
        x0 = np.log([r1, c1, c2, r3, c3])
        sol = least_squares(_residual, x0, args=(f, zin, h), method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
        if best is None or sol.cost < best.cost:
            best = sol
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    values = dict(zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), (float(v) for v in np.exp(best.x))))
    return values, rms


def filter_deck(header, netlist, cells_text, vdd):
    lpf_ports = subckt_ports(cells_text, "lpf")
    return "\n".join([
        "* block measurement: the lpf cell's transimpedance and vtune/in, AC current into in",
        f'.include "{header}"', f'.include "{netlist}"',
        instance("xlpf", "lpf", lpf_ports, {"in": "in", "vtune": "vtune", "vss": "0"}),
        f"vb vb 0 {vdd / 2:.4f}", f"rb vb in {RBIAS:g}", "iin 0 in dc 0 ac 1",
        ".control", *control_head(), "set wr_singlescale",
        "ac dec 20 1k 300meg",
        "let zr = real(v(in))", "let zi = imag(v(in))",
        "let hr = real(v(vtune)/v(in))", "let hi = imag(v(vtune)/v(in))",
        "wrdata lpf_ac.txt zr zi hr hi", "quit", ".endc", ".end"]) + "\n"


def measure_filter(runner, header, netlist, cells_text, vdd, log):
    runner.run("lpf_ac", filter_deck(header, netlist, cells_text, vdd), outputs=("lpf_ac.txt",))
    data = read_table(runner.rundir / "lpf_ac.txt", 5)
    f = data[:, 0]
    values, rms = fit_filter(f, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
    log["filter_fit_rms"] = rms
    if not rms < FIT_RMS_MAX:
        raise BlockError(f"the lpf fit is poor: rms residual {rms:.3g} (at most {FIT_RMS_MAX})")
    return values


# ------------------------------------------------------------------------------------------ bias

def bias_deck(header, netlist, cells_text, vdd):
    ports = {c: subckt_ports(cells_text, c) for c in ("bias", "cp", "vtmon", "coil", "vco_core")}
    cp = cp_nets(ports["cp"], 3, False, False, "cpout")
    return "\n".join([
        "* block measurement: the bias cell's outputs at its operating point, loaded as in the loop",
        f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
        "xtiehi one vdd 0 sg13g2_tiehi", "xtielo zero vdd 0 sg13g2_tielo",
        instance("xbias", "bias", ports["bias"], bias_nets()),
        instance("xcp", "cp", ports["cp"], cp),
        f"vhold cpout 0 {vdd / 2:.4f}",
        instance("xcoil", "coil", ports["coil"], {"a": "outp", "b": "outn", "ct": "vdd", "sub": "0"}),
        instance("xcore", "vco_core", ports["vco_core"], {"outp": "outp", "outn": "outn", "vbtail": "vbtail",
                                                           "vdd": "vdd", "vss": "0"}),
        instance("xvtmon", "vtmon", ports["vtmon"], {"vtune": "cpout", "vthi": "vthi", "vtlo": "vtlo", "clk": "zero",
                                                     "hi": "hi", "lo": "lo", "vdd": "vdd", "vss": "0"}),
        ".control", *control_head(), "op",
        "print v(vmid) v(vthi) v(vtlo)", "quit", ".endc", ".end"]) + "\n"


def measure_bias(runner, header, netlist, cells_text, vdd):
    out = runner.run("bias_op", bias_deck(header, netlist, cells_text, vdd))
    v = print_values(out, ("v(vmid)", "v(vthi)", "v(vtlo)"))
    vmid, vthi, vtlo = v["v(vmid)"], v["v(vthi)"], v["v(vtlo)"]
    if not 0 < vtlo < vmid < vthi < vdd:
        raise BlockError(f"bias outputs out of order: vtlo {vtlo}, vmid {vmid}, vthi {vthi}")
    return {"vmid_v": vmid, "vthi_v": vthi, "vtlo_v": vtlo}


# ------------------------------------------------------------------------------------------ divider

def div_deck(header, netlist, fin, vdd, tstop, name):
    tmax = 1.0 / (fin * 50)
    ports = subckt_ports((ROOT / "spice/div.spice").read_text(), "div")
    if bus_width(ports, "ratio") != 4:
        raise BlockError("the divider's ratio bus is not 4 bits")
    div = instance("xdiv", "div", ports, {"clk": "clk", "ratio[3]": "r3", "ratio[2]": "r2", "ratio[1]": "r1",
                                          "ratio[0]": "r0", "fb": "fb", "vdd": "vddd", "vss": "vss"})
    return f"""* block measurement: divider at {fin / 1e9:.4f} GHz, every ratio 20..29, as the div bench drives it
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice/div.spice'}"
Vddb vddb 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Vss vss 0 0
Vrst rstb 0 PWL(0 0 1n 0 1.05n {{vdd}})
* VCO stand-in: a differential sine through a source impedance
Vsp sp 0 SIN(1.2 {DIV_AMP} {fin} 0 0 0)
Vsn sn 0 SIN(1.2 {DIV_AMP} {fin} 0 0 180)
Rsp sp inp {DIV_RSRC}
Rsn sn inn {DIV_RSRC}
Xbuf inp inn clk clkb vddb vss buf
XCadcp clk vss cap_cmim w=5.6u l=5.6u
XCadcn clkb vss cap_cmim w=5.6u l=5.6u
{div}
* fb loads: phase-detector flops (toggling) and the logic's clock buffer
Xpfu qu qun fb qun rstb vddl vss sg13g2_dfrbp_1
Xpfd qd qdn fb qdn rstb vddl vss sg13g2_dfrbp_1
Xlck lclk fb vddl vss sg13g2_buf_1
* ratio: a 4-bit ripple up-counter (XSPICE, 150 ps a stage, a stand-in for the logic) clocked by the
* logic clock from code 3, its bits through kit buffers
Aclk [lclk] [dclk] adcb
A0 dq0n dclk NULL NULL dq0 dq0n tff1
A1 dq1n dq0n NULL NULL dq1 dq1n tff1
A2 dq2n dq1n NULL NULL dq2 dq2n tff
A3 dq3n dq2n NULL NULL dq3 dq3n tff
Adac [dq0 dq1 dq2 dq3] [q0 q1 q2 q3] dacb
.model adcb adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model tff d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=0)
.model tff1 d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=1)
.model dacb dac_bridge(out_low=0 out_high={vdd:g} out_undef=0.6 input_load=1e-15 t_rise=40p t_fall=40p)
Xb0 r0 q0 vddl vss sg13g2_buf_1
Xb1 r1 q1 vddl vss sg13g2_buf_1
Xb2 r2 q2 vddl vss sg13g2_buf_1
Xb3 r3 q3 vddl vss sg13g2_buf_1
* the divider's clock starts low (clkb high): buf holds both at its last stage's switching point at DC,
* where the divider's TSPC cells have no unique DC state (xschem/buf.sch)
.ic v(clk)=0 v(clkb)={{vdd}}
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
option method=trap rshunt=1e8
save fb r0 r1 r2 r3 qu
tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}
wrdata {name}.txt v(fb) v(r0) v(r1) v(r2) v(r3) v(qu)
quit
.endc
.end
"""


def div_judge(data, fin, vdd):
    """(passed, why) of a divider record: columns time, fb, r0..r3, qu. Every period of codes 4..13
    (N = 20..29) must last 16 + code input periods (one period of pipeline), each code must be seen, and
    the detector's flops must toggle on every fb pulse."""
    t, fb, r0, r1, r2, r3, qu = (data[:, k] for k in range(7))
    rises = edges.crossings(t, fb, vdd / 2, "rise")
    rises = rises[rises > 1.5e-9]
    if rises.size < DIV_PERIODS:
        return False, f"only {rises.size} fb rising edges"
    at = rises[1:] - 0.3e-9
    try:
        bits = [edges.logic_at(t, r, at, vdd) for r in (r0, r1, r2, r3)]
        codes = [int(b0 + 2 * b1 + 4 * b2 + 8 * b3) for b0, b1, b2, b3 in zip(*bits)]
        rows = edges.ratio_check(rises, fin, codes, base=16, lag=1)
    except edges.MeasureError as err:
        return False, str(err)
    judged = [r for r in rows if 4 <= r[1] <= 13]
    wrong = [r for r in judged if r[2] != r[3]]
    seen = sorted({r[1] for r in judged})
    qt = edges.crossings(t, qu, vdd / 2, "rise")
    qt = qt[(qt > rises[1]) & (qt < rises[-1])]
    toggles = abs(qt.size - (rises.size - 2) / 2) <= 1
    ok = not wrong and seen == list(range(4, 14)) and toggles
    return ok, "" if ok else f"wrong {wrong[:3]} seen {seen} detector toggles {toggles}"


def div_stop(fin):
    """Length of a divider run: the start (reset, then the first fb edge after about 3 ns at typical),
    the first period (code 3, N = 19) and the judged ones (N = 20..29), and a margin of DIV_SLACK input
    periods after the last judged edge."""
    return 2.5e-9 + (DIV_SLACK + sum(16 + c for c in range(3, 14))) / fin


def measure_div(runner, header, netlist, vdd, f_vco_max, log):
    tried = {}
    for factor in DIV_FACTORS:
        fin = factor * f_vco_max
        name = f"div_{factor:.2f}".replace(".", "p")
        tstop = div_stop(fin)
        runner.run(name, div_deck(header, netlist, fin, vdd, tstop, name), outputs=(f"{name}.txt",))
        ok, why = div_judge(read_table(runner.rundir / f"{name}.txt", 7), fin, vdd)
        tried[f"{fin:.6e}"] = "pass" if ok else why
        log["div_runs"] = tried
        if ok:
            return {"fmax_hz": float(fin)}
    raise BlockError(f"the divider fails at 1.05x and 1.10x the VCO's highest frequency ({f_vco_max / 1e9:.4f} GHz): {tried}")


# ------------------------------------------------------------------------------------------ all

def measure(header, netlist, rundir, corner, vdd, *, other_temps=True, div=True):
    """The params dict of the loop model at one corner, from ngspice runs of NETLIST under HEADER.

    The whole dict by default. other_temps=False measures the VCO at the corner's own temperature alone
    (vco.temps_c holds just that one) and div=False leaves out the divider run and the "div" key: for a
    bench that needs neither (the divider run is the longest part)."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"no file {path}")
    runner = Runner(rundir)
    cells_text = netlist.read_text()
    temp = header_temp(header.read_text())
    log = {"corner": corner, "started": time.strftime("%Y-%m-%d %H:%M:%S")}
    parts = {}

    def part(name, fn, *args):
        started = time.time()
        parts[name] = fn(*args)
        log.setdefault("part_seconds", {})[name] = round(time.time() - started, 1)
        return parts[name]

    bias = part("bias", measure_bias, runner, header, netlist, cells_text, vdd)
    part("filter", measure_filter, runner, header, netlist, cells_text, vdd, log)
    part("pump", measure_pump, runner, header, netlist, cells_text, vdd, log)
    vco = part("vco", measure_vco, runner, header, netlist, vdd, temp, bias["vmid_v"], log,
               TEMPS_EXTRA if other_temps else ())
    if div:
        part("div", measure_div, runner, header, netlist, vdd, float(np.max(vco["f_hz"])), log)
    log["run_seconds"] = runner.seconds
    log["run_warnings"] = runner.notes
    (runner.rundir / "blocks_log.json").write_text(json.dumps(log, indent=1) + "\n")
    params = {"generated_by": "model/blocks.py measure() from ngspice runs of the corner's netlist",
              "corner": corner, "vdd": float(vdd), "temp_c": float(temp), "fref_hz": FREF,
              "vco": vco, "pump": parts["pump"], "filter": parts["filter"], "bias": bias}
    if div:
        params["div"] = parts["div"]
    check_params(params, div=div)
    return params


TOP_KEYS = ("generated_by", "corner", "vdd", "temp_c", "fref_hz", "vco", "pump", "filter", "bias", "div")
SECTION_KEYS = {
    "vco": ("temps_c", "bands", "vtune_v", "f_hz", "fine_mid", "fine_unit_hz"),
    "pump": ("icp_codes", "vout_v", "i_up_a", "i_dn_a", "overlap_s"),
    "filter": ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"),
    "bias": ("vmid_v", "vthi_v", "vtlo_v"),
    "div": ("fmax_hz",),
}


def _positive_grid(value, shape, name):
    try:
        a = np.asarray(value, float)
    except (ValueError, TypeError) as err:
        raise BlockError(f"{name}: not a regular grid of numbers ({err})") from None
    if a.shape != shape or not np.all(np.isfinite(a)) or np.any(a <= 0):
        raise BlockError(f"{name}: need finite positive values of shape {shape}, got {a.shape}")


def _ascending(value, name, integer=False):
    a = np.asarray(value, float)
    if a.ndim != 1 or a.size < 1 or np.any(np.diff(a) <= 0) or not np.all(np.isfinite(a)):
        raise BlockError(f"{name}: need ascending finite values")
    if integer and not all(isinstance(x, int) for x in value):
        raise BlockError(f"{name}: need integers")
    return a.size


def check_params(params, div=True):
    """Raise BlockError unless PARAMS has exactly the keys and shapes of the interface (div optional)."""
    want = TOP_KEYS if div else TOP_KEYS[:-1]
    if not isinstance(params, dict) or tuple(sorted(params)) != tuple(sorted(want)):
        raise BlockError(f"params keys {sorted(params) if isinstance(params, dict) else type(params)}, need {sorted(want)}")
    for section, keys in SECTION_KEYS.items():
        if section not in want:
            continue
        if tuple(sorted(params[section])) != tuple(sorted(keys)):
            raise BlockError(f"params[{section!r}] keys {sorted(params[section])}, need {sorted(keys)}")
        for key in keys:
            if key not in ("temps_c", "bands", "vtune_v", "f_hz", "icp_codes", "vout_v", "i_up_a", "i_dn_a"):
                value = params[section][key]
                if not (isinstance(value, (int, float)) and math.isfinite(value) and (value > 0 or key == "fine_unit_hz")):
                    raise BlockError(f"params[{section!r}][{key!r}] = {value!r} is not a finite positive number")
    v, p = params["vco"], params["pump"]
    shape = (_ascending(v["temps_c"], "vco.temps_c"), _ascending(v["bands"], "vco.bands", True),
             _ascending(v["vtune_v"], "vco.vtune_v"))
    _positive_grid(v["f_hz"], shape, "vco.f_hz")
    if v["fine_unit_hz"] == 0 or not isinstance(v["fine_mid"], int):
        raise BlockError("vco.fine_unit_hz must be non-zero and vco.fine_mid an integer")
    shape = (_ascending(p["icp_codes"], "pump.icp_codes", True), _ascending(p["vout_v"], "pump.vout_v"))
    _positive_grid(p["i_up_a"], shape, "pump.i_up_a")
    _positive_grid(p["i_dn_a"], shape, "pump.i_dn_a")
    b = params["bias"]
    if not b["vtlo_v"] < b["vmid_v"] < b["vthi_v"] < params["vdd"]:
        raise BlockError("bias: need vtlo < vmid < vthi < vdd")
    if params["temp_c"] not in v["temps_c"]:
        raise BlockError("the corner's temperature is not among vco.temps_c")


def main(argv):
    """python3 model/blocks.py CORNER RUNDIR [OUT.json]: prepares the corner with tools/sim.py and measures."""
    if len(argv) < 3:
        raise SystemExit(main.__doc__)
    import sim
    corner, rundir = argv[1], Path(argv[2])
    sim.prepare(corner, rundir)
    params = measure(rundir / "header.spice", rundir / "cells.spice", rundir, corner, float(sim.corner(corner)["vdd"]))
    text = json.dumps(params, indent=1) + "\n"
    if len(argv) > 3:
        Path(argv[3]).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
