"""The `vco` bench: the VCO's coarse bands, fine bank and gain from transistor-level transients.

    python3 benches/vco.py                          under signoff (SIGNOFF_* set)
    python3 benches/vco.py --corner slow --temp 105 --dir RUNDIR   while designing

The VCO (spice/vco.spice with its five leaf cells) runs with its tail mirrored from a bench
100 uA into the bias cell's diode device (sg13_lv_nmos w=5u l=0.5u), its outputs loaded by the
output buffer (cell buf on its own supply, clk and clkb each loaded by a 20 fF cap_cmim for the
divider's input and the clock pin), vtune from the bench's source, and a start-up kick of 0.2 pC into the tank at 0.1 ns. Band and fine codes and
vtune change during one transient, as the calibration changes them; each setting holds for a
window whose first part lets the amplitude settle and whose rest is measured from the rising
zero crossings of v(outp)-v(outn) (trap, max step 5 ps, more than 50 steps a cycle).

Deck 1: every coarse band at vtune 0.3, 0.6 and 0.9 V (fine at its middle code, 16), the first and
last bands also at 0.35 and 0.85 V (VT_RANGE, the pump's compliance limits: the range rows fmin_ghz and
fmax_ghz are the lowest and highest of those four points; the band table's figures, overlap, coarse step
and span, are read at 0.3, 0.6 and 0.9 V). Deck 2: at the band whose 0.6 V frequency is nearest
3.645 GHz, vtune 0.5 and 0.7 V (gain), all 32 fine codes in turn at 0.6 V (a window after a carry, a
change of four units or more, settles for blocks.FINE_CARRY_WINDOW: notes/vco-fine-carry-settling.md),
then fine 16 at 0.6 V with the VCO's supply (the bench's vddv) 20 mV above and then 20 mV below vdd: the
supply pushing, printed as pushing_mhz_per_v (a figure, not a row). The fine bank must rise with the code
at every step (the bench fails naming the band, corner, temperature and codes where it does not);
fine_unit_max_pct is its largest step, and fine_span_down_pct and fine_span_up_pct (figures, not rows)
its span from the middle code down to code 0 and up to code 31, as shares of the middle code's frequency.
The decks run one after the other, one ngspice process at a time, each after its start run (its
operating point is the Newton solution from the start run's state: model/blocks.py run_started). Any
failed run or measurement, a singular matrix or an operating point fallback to gmin or source
stepping ends the bench with a non-zero exit and no figures.

    python3 benches/vco.py --stress --corner fast --temp 105 --dir RUNDIR   design use only

The stress mode measures the devices' voltages instead (no rows): one deck with the tail from the
bias cell itself (pd low), as in the loop, on bands 31, 16 and 0, fine codes 31 and 0 and vtune 0.1,
0.3, 0.6, 0.9 and 1.1 V (the whole range the pump can take it to), each window settling longer than the
bench's (STRESS_*_WINDOW, so that the figures are the settled ones after a band change of up to 31 codes), saving
every node of every kit device (tools/vco_stress.py lists them from the
netlists). RUNDIR/vco_stress.csv gives each device class's largest drain-source, gate-source,
gate-drain, gate-bulk, drain-bulk and source-bulk voltage (and each MIM's) over the windows' settled
parts, with the device and setting; RUNDIR/vco_swing.csv gives the tank's swing about its mean.

Run times (transistors, schematic): a whole run (both decks and their start runs) 4.2 to 11.8 min in the
clean-clone CI run of commit a9a3f47 (nine runs sharing the 8 cores with the other benches, under nice);
the stress deck 106 to 156 s (30 windows, 191 ns; `python3 benches/vco.py --stress --corner C --temp T
--dir DIR` at commit 6d6a885, seven runs side by side). With the 5-bit fine bank (deck 2: 32 codes,
8 of them carry windows): a whole run 230 to 289 s, deck 1 142 to 189 s (380 ns) and deck 2 76 to 100 s
(225 ns), every corner at -40 and 105 C and typical at 27 C, two runs at a time beside other runs,
under nice; the stress deck 95.5 s at fast, 105 C (30 windows).
"""
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import vco_measure as vm  # noqa: E402
import vco_stress as vs  # noqa: E402
import blocks  # noqa: E402

# the band table (overlap, coarse step, span): every band at VT_LOW, VT_MID and VT_HIGH
VT_LOW, VT_MID, VT_HIGH = 0.3, 0.6, 0.9
# the range rows (fmin_ghz, fmax_ghz): the lowest and highest bands at the pump's compliance limits, the
# ends of the output range over which the pump's up and down currents are held to match (the pump_match
# row's 0.35 and 0.85 V; benches/pump_dc.py VOLTS)
VT_RANGE = (0.35, 0.85)
# the fine bank (xschem/cbank_fine.sch): its bits, codes and middle code, as the model has them
FINE_BITS, N_FINE, FINE_MID = blocks.FINE_BITS, blocks.N_FINE, blocks.FINE_MID
TARGET = 3.645e9
START = 4e-9           # start-up before the first window
# Windows (length, settle): a unit of a bank that turns off lets its plates rise to vdd through
# its pull-ups, with a time constant of about 1.5 ns (coarse) or 1 ns (fine), so a new code gets a
# longer settle than a new vtune (the amplitude settles in under 1 ns).
BAND_WINDOW = (5.8e-9, 4.0e-9)
TUNE_WINDOW = (2.8e-9, 1.0e-9)
FINE_WINDOW = (5.0e-9, 3.0e-9)
# Supply pushing: two windows at the end of deck 2, on the band nearest 3.645 GHz at 0.6 V (fine at FINE_MID),
# with the VCO's supply (the bench's vddv source) PUSH_DV above and then below the corner's vdd; each
# window settles as a band change's does (the bank plates follow the supply through their pull-ups)
PUSH_DV = 0.02
PUSH_WINDOW = (5.8e-9, 4.0e-9)
EDGE = 30e-12          # band and fine bit edges
# vtune moves at 1 V/ns at most (0.3 V in 0.3 ns, inside a vtune window's 1 ns of settling): a 0.3 V
# step in 50 ps stopped the bands deck at the slow corner, -40 C, where the coil's Q is highest
# ("Timestep too small ... trouble with node vt#branch"), as a 0.6 V step had stopped the stress deck
VT_SLEW = 1e9
CELLS = ("coil", "vco_core", "varactor", "cbank_coarse", "cbank_fine", "buf")
BAND_BITS = 5
# the VCO as the decks place it: band bits b4..b0 and fine bits f4..f0, most significant first, as the
# ports of spice/vco.spice's vco (check_ports)
TOP = ("xvco outp outn vtune " + " ".join(f"b{k}" for k in reversed(range(BAND_BITS))) + " "
       + " ".join(f"f{k}" for k in reversed(range(FINE_BITS))) + " vbtail vdd 0 vco")
# Operating points: each deck runs after its start run (model/blocks.py run_started: the circuit
# switched on from 0 V, its node voltages the Newton iteration's start); an error word, a singular
# matrix or a gmin or source stepping fallback fails the run (without the start, the bands deck's
# operating point fell back to gmin stepping at slow and typical, -40 C: the bench's 100 uA into the
# tail's diode device, from which ngspice's first iteration diverges; the stress deck's reported a
# singular matrix at slow, -40 C).


def fail(message):
    sys.stderr.write(f"vco bench: {message}\n")
    sys.exit(1)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(values, starts, edge, slew=None):
    """PWL points for a value that holds values[k] from starts[k] on; each change takes EDGE, or
    |change| / SLEW where that is longer."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        e = edge if slew is None else max(edge, abs(values[k] - values[k - 1]) / slew)
        points += [(starts[k], values[k - 1]), (starts[k] + e, values[k])]
    return points


def timeline(settings):
    """Start of each window; a setting is (band, fine, vtune, length, settle)."""
    starts, t = [], START
    for s in settings:
        starts.append(t)
        t += s[3]
    return starts, t


def deck(header, netlist, settings, vdd, vt_edge=50e-12):
    """A transient deck; settings lists (band, fine, vtune, length, settle) for each window, in order,
    with an optional sixth item: the VCO's supply offset (V) from vdd in that window (0 if absent)."""
    starts, stop = timeline(settings)
    dv = [s[5] if len(s) > 5 else 0.0 for s in settings]
    vddv = f"vddv vdd 0 {pwl(steps([vdd + d for d in dv], starts, EDGE))}" if any(dv) else "vddv vdd 0 {vdd}"
    bits = {}
    for name, width, index in (("b", BAND_BITS, 0), ("f", FINE_BITS, 1)):
        for k in range(width):
            bits[f"{name}{k}"] = steps([vdd if (s[index] >> k) & 1 else 0.0 for s in settings], starts, EDGE)
    vt = steps([s[2] for s in settings], starts, vt_edge, slew=VT_SLEW)
    lines = [f"* vco bench deck: {len(settings)} windows, {stop * 1e9:g} ns",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/vco.spice"}"',
             vddv, "vddb vddb 0 {vdd}",
             "* bias: the bench's 100 uA into the bias cell's diode device, as the bias cell makes vbtail",
             "ib vddb vbtail 100u", "xdiode vbtail vbtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1",
             f"vt vtune 0 {pwl(vt)}"]
    lines += [f"v{name} {name} 0 {pwl(points)}" for name, points in bits.items()]
    lines += [TOP,
              "* load: the output buffer, its outputs loaded by about 20 fF each (divider input, clock pin)",
              "xbuf outp outn 0 clk clkb vddbuf 0 buf", "vddbuf vddbuf 0 {vdd}",
              "xlc clk 0 cap_cmim w=3.6u l=3.6u", "xlcb clkb 0 cap_cmim w=3.6u l=3.6u",
              "* start-up kick into the tank (a bench stimulus: a real start grows from noise)",
              "ikick outn outp pulse(0 2m 0.1n 20p 20p 100p)",
              ".options method=trap",
              ".control", "set wr_singlescale", "save outp outn vddv#branch",
              f"tran 5p {stop + 20e-12:.6e} 0 5p",
              "let vd = v(outp)-v(outn)", "let isup = -i(vddv)",
              "wrdata wave.txt vd isup v(outp)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the highest and lowest bands and a middle one (the swing differs from band to band, and the banks'
# off plates differ), both ends of the fine bank
STRESS_BANDS = (31, 16, 0)
STRESS_FINE = (N_FINE - 1, 0)
# 0.1 to 1.1 V, the whole range the pump can take vtune to while the loop acquires, in order, so that
# each step is short; vtune moves at 0.6 V/ns (a 0.6 V step in 50 ps once stopped a run at the fast
# corner cold with "timestep too small" at the step's end)
STRESS_VTUNE = (0.1, 0.3, 0.6, 0.9, 1.1)
STRESS_VT_EDGE = 0.5e-9
# the stress deck's windows (length, settle): longer settles than the bench's, so that the bank plates
# and the swing have settled after a band change of up to 31 codes, a fine change and a vtune step of
# up to 0.3 V, and the figures are the settled ones
STRESS_BAND_WINDOW = (10.0e-9, 8.0e-9)
STRESS_FINE_WINDOW = (7.0e-9, 5.0e-9)
STRESS_TUNE_WINDOW = (5.0e-9, 3.0e-9)


def stress_settings(bands=STRESS_BANDS, fines=STRESS_FINE, vtunes=STRESS_VTUNE):
    """Windows of the stress deck: every band, fine code and vtune, vtune swept up and down in turn."""
    out, k = [], 0
    for band in bands:
        for j, fine in enumerate(fines):
            order = list(vtunes) if k % 2 == 0 else list(reversed(vtunes))
            k += 1
            for i, v in enumerate(order):
                window = (STRESS_BAND_WINDOW if (i == 0 and j == 0) else STRESS_FINE_WINDOW if i == 0
                          else STRESS_TUNE_WINDOW)
                out.append((band, fine, v) + window)
    return out


def stress_deck(header, netlist, settings, vdd, nodes):
    """The bench's deck with the tail from the bias cell (pd low), as in the loop, saving NODES."""
    starts, stop = timeline(settings)
    text = deck(header, netlist, settings, vdd, vt_edge=STRESS_VT_EDGE)
    bias = ["* tail: vbtail from the bias cell itself (pd low), as in the loop",
            "xtielo zero vddb 0 sg13g2_tielo", "xbias zero vbn vbp vbtail vmid vthi vtlo vddb 0 bias"]
    text = text.replace("ib vddb vbtail 100u\nxdiode vbtail vbtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1\n",
                        "\n".join(bias) + "\n")
    if "xbias" not in text:
        fail("stress deck: the bench's tail stand-in was not found to replace")
    saved = " ".join(f"v({n})" for n in nodes)
    text = text.replace("save outp outn vddv#branch", "save " + saved)
    text = text.replace("let vd = v(outp)-v(outn)\nlet isup = -i(vddv)\nwrdata wave.txt vd isup v(outp)",
                        f"wrdata wave.txt {saved}")
    return text


def stress_tables(rundir, settings, devices, nodes, note):
    """vco_stress.csv (each class's worst voltages) and vco_swing.csv from the stress deck's waveform."""
    t, wave = vs.load_nodes(rundir / "vco_stress.wave.txt", nodes)
    vd = wave["outp"] - wave["outn"]
    starts, _ = timeline(settings)
    results, rows = [], []
    for s, start in zip(settings, starts):
        t0, t1 = start + s[4], start + s[3]
        label = f"band {s[0]} fine {s[1]} vtune {s[2]:g}"
        results.append((label, vs.window_stress(t, wave, devices, t0, t1)))
        f = vm.window_frequency(t, vd, t0, t1)
        m = (t >= t0) & (t <= t1)
        edges = vm.rising_crossings(t[m], vd[m])          # the swing over whole cycles
        up_p, down_p, mean_p = vs.swing(t, wave["outp"], edges[0], edges[-1])
        up_n, down_n, mean_n = vs.swing(t, wave["outn"], edges[0], edges[-1])
        rows.append((s[0], s[1], s[2], f, mean_p, up_p, down_p, mean_n, up_n, down_n))
    worst = vs.worst_by_class(results, devices)
    with open(rundir / "vco_swing.csv", "w") as out:
        out.write("band,fine,vtune,f_ghz,outp_mean,outp_up,outp_down,outn_mean,outn_up,outn_down\n")
        for r in rows:
            out.write(f"{r[0]},{r[1]},{r[2]},{r[3] / 1e9:.5f}," + ",".join(f"{x:.4f}" for x in r[4:]) + "\n")
    with open(rundir / "vco_stress.csv", "w") as out:
        out.write("class,voltage,magnitude_v,signed_v,device,setting\n")
        for cls in sorted(worst):
            for q, (mag, val, name, label) in worst[cls].items():
                out.write(f"{cls},{q},{mag:.3f},{val:.3f},{name},{label}\n")
        out.write(f"# {note}\n")
    return worst, rows


def stress(args, header, netlist, rundir, vdd, env):
    """Worst device voltages over the stress deck's windows; writes vco_stress.csv and swing rows."""
    cells = netlist.read_text() + (ROOT / "spice/vco.spice").read_text()
    devices = vs.flatten(cells, TOP)
    nodes = vs.node_names(devices)
    settings = stress_settings()
    path = rundir / "vco_stress.sp"
    path.write_text(stress_deck(header, netlist, settings, vdd, nodes))
    (rundir / "wave.txt").unlink(missing_ok=True)
    started = time.time()
    try:
        blocks.run_started(rundir, "vco_stress", path.read_text(), env)
    except blocks.BlockError as err:
        fail(str(err))
    seconds = time.time() - started
    (rundir / "wave.txt").replace(rundir / "vco_stress.wave.txt")
    stress_tables(rundir, settings, devices, nodes, f"deck seconds {seconds:.1f}, {len(settings)} windows, "
                  f"corner {args.corner}, temp {args.temp}")
    print((rundir / "vco_stress.csv").read_text(), end="")


def run(rundir, name, text, env):
    path = rundir / f"{name}.sp"
    path.write_text(text)
    (rundir / "wave.txt").unlink(missing_ok=True)
    started = time.time()
    try:
        blocks.run_started(rundir, name, text, env)
    except blocks.BlockError as err:
        fail(str(err))
    seconds = time.time() - started
    wave = rundir / f"{name}.wave.txt"
    (rundir / "wave.txt").replace(wave)
    return vm.load_wave(wave, columns=4), seconds


def windows(wave, settings):
    t, vd, isup, vp = wave
    out = []
    starts, _ = timeline(settings)
    for s, start in zip(settings, starts):
        t0, t1 = start + s[4], start + s[3]
        f = vm.window_frequency(t, vd, t0, t1)
        m = (t >= t0) & (t <= t1)
        out.append({"band": s[0], "fine": s[1], "vtune": s[2], "f": f,
                    "isup": vm.window_mean(t, isup, t0, t1),
                    "vd_pk": float(max(vd[m].max(), -vd[m].min())), "vp_max": float(vp[m].max()),
                    "vp_min": float(vp[m].min()), "vp_mean": vm.window_mean(t, vp, t0, t1)})
    return out


def check_ports():
    """The decks' TOP line must match spice/vco.spice's vco: band[4..0] and fine[4..0] in that order."""
    ports = blocks.subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    try:
        widths = (blocks.bus_width(ports, "band"), blocks.bus_width(ports, "fine"))
    except blocks.BlockError as err:
        fail(str(err))
    want = ["outp", "outn", "vtune", *(f"band[{k}]" for k in reversed(range(BAND_BITS))),
            *(f"fine[{k}]" for k in reversed(range(FINE_BITS))), "vbtail", "vdd", "vss"]
    if widths != (BAND_BITS, FINE_BITS) or ports != want:
        fail(f"spice/vco.spice's vco has ports {' '.join(ports)}; the bench drives {' '.join(want)}")


def band_settings(codes):
    """Deck 1: every band in CODES at VT_LOW (after the band change), VT_MID and VT_HIGH; the first and last
    bands also at VT_RANGE's two ends, in ascending vtune (fine at FINE_MID)."""
    out = []
    for b in codes:
        vts = sorted({VT_LOW, VT_MID, VT_HIGH, *(VT_RANGE if b in (codes[0], codes[-1]) else ())})
        out += [(b, FINE_MID, v) + (BAND_WINDOW if i == 0 else TUNE_WINDOW) for i, v in enumerate(vts)]
    return out


def fine_settings(best):
    """Deck 2 on band BEST: fine at FINE_MID at 0.5 and 0.7 V (gain), every fine code 0..N_FINE-1 at VT_MID,
    then FINE_MID with the supply PUSH_DV above and below; a window after a carry (16 -> 0, 3 -> 4, ...,
    31 -> 16: blocks.fine_settled) settles for blocks.FINE_CARRY_WINDOW."""
    s2 = [(best, FINE_MID, 0.5) + TUNE_WINDOW, (best, FINE_MID, 0.7) + TUNE_WINDOW]
    s2 += [(best, c, VT_MID) + FINE_WINDOW for c in range(N_FINE)]
    s2 += [(best, FINE_MID, VT_MID) + PUSH_WINDOW + (PUSH_DV,), (best, FINE_MID, VT_MID) + PUSH_WINDOW + (-PUSH_DV,)]
    return blocks.fine_settled(s2)


def range_ends(f, codes):
    """((fmin, band, vtune), (fmax, band, vtune)) over the first and last bands at VT_RANGE's ends, from
    {(band, vtune): frequency}."""
    points = [(f[(b, v)], b, v) for b in (codes[0], codes[-1]) for v in VT_RANGE]
    return min(points), max(points)


def where(args, header):
    """'corner C, T C' of this run: signoff's corner, or --corner; the header's temperature."""
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    try:
        temp = f"{blocks.header_temp(Path(header).read_text()):g} C"
    except (OSError, blocks.BlockError) as err:
        temp = f"unknown temperature ({err})"
    return f"corner {corner}, {temp}"


def setup(args):
    """Header, netlist, run folder and environment: signoff's, or made here with tools/sim.py."""
    env = dict(os.environ)
    if "SIGNOFF_HEADER" in env:
        for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if key not in env:
                fail(f"{key} is not set")
        rundir = Path(env["SIGNOFF_DIR"])
        return Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), rundir, float(env["SIGNOFF_VDD"]), env
    import sim
    if not args.dir:
        fail("outside signoff give --dir RUNDIR (a folder outside the project)")
    rundir = sim.prepare(args.corner, args.dir, temp=args.temp)
    # the bench's own cells only (signoff's netlist holds just these too)
    netlist = rundir / "vco_cells.spice"
    parts = []
    for cell in CELLS + (("bias",) if args.stress else ()):
        path = ROOT / "build/xschem" / f"{cell}.spice"
        if not path.is_file():
            fail(f"{path} is missing: run make -C {ROOT} netlist")
        parts.append(path.read_text())
    netlist.write_text("".join(parts))
    return rundir / "header.spice", netlist, rundir, float(sim.corner(args.corner)["vdd"]), env


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--dir")
    parser.add_argument("--bands", default="0-31", help="coarse codes to sweep, e.g. 0-31 or 0,16,31 (design use)")
    parser.add_argument("--stress", action="store_true",
                        help="design use: the devices' worst voltages, tail from the bias cell (vco_stress.csv)")
    args = parser.parse_args()
    header, netlist, rundir, vdd, env = setup(args)
    rundir.mkdir(parents=True, exist_ok=True)
    if args.stress:
        try:
            stress(args, header, netlist, rundir, vdd, env)
        except (vm.MeasureError, vs.StressError) as err:
            fail(str(err))
        return
    if "-" in args.bands:
        a, b = args.bands.split("-")
        codes = list(range(int(a), int(b) + 1))
    else:
        codes = [int(x) for x in args.bands.split(",")]

    try:
        check_ports()
        s1 = band_settings(codes)
        stop1 = timeline(s1)[1]
        wave1, sec1 = run(rundir, "vco_bands", deck(header, netlist, s1, vdd), env)
        w1 = windows(wave1, s1)
        f = {(w["band"], w["vtune"]): w["f"] for w in w1}
        f_low = [f[(b, VT_LOW)] for b in codes]
        f_mid = [f[(b, VT_MID)] for b in codes]
        f_high = [f[(b, VT_HIGH)] for b in codes]
        figures = vm.band_figures(f_low, f_mid, f_high)
        best = codes[vm.nearest(f_mid, TARGET)]
        ends = range_ends(f, codes)

        s2 = fine_settings(best)
        stop2 = timeline(s2)[1]
        wave2, sec2 = run(rundir, "vco_fine", deck(header, netlist, s2, vdd), env)
        w2 = windows(wave2, s2)
        kvco = vm.gain_mhz_per_v(w2[0]["f"], w2[1]["f"], 0.5, 0.7)
        fine = [w["f"] for w in w2[2:2 + N_FINE]]
        pushing = vm.gain_mhz_per_v(w2[3 + N_FINE]["f"], w2[2 + N_FINE]["f"], vdd - PUSH_DV, vdd + PUSH_DV)
        bad = vm.fine_not_rising(fine)
        if bad:
            fail(f"fine bank not monotonic on band {best} at {VT_MID:g} V, {where(args, header)}: "
                 + ", ".join(f"code {k} {fine[k] / 1e9:.6f} GHz -> code {k + 1} {fine[k + 1] / 1e9:.6f} GHz"
                             for k in bad))
        fine_unit = vm.fine_unit_max_pct(fine)
        span_down, span_up = vm.fine_span_pct(fine, FINE_MID)
        itail = w2[FINE_MID + 2]["isup"] * 1e3
    except vm.MeasureError as err:
        fail(str(err))

    with open(rundir / "vco_table.csv", "w") as out:
        out.write("deck,band,fine,vtune,f_ghz,isup_ma,vd_peak_v,vp_max_v,vp_min_v,vp_mean_v\n")
        for name, rows in (("bands", w1), ("fine", w2)):
            for w in rows:
                out.write(f"{name},{w['band']},{w['fine']},{w['vtune']},{w['f'] / 1e9:.6f},{w['isup'] * 1e3:.4f},"
                          f"{w['vd_pk']:.4f},{w['vp_max']:.4f},{w['vp_min']:.4f},{w['vp_mean']:.4f}\n")
        out.write(f"# band nearest 3.645 GHz at 0.6 V: {best}; deck seconds {sec1:.1f} ({stop1 * 1e9:.1f} ns), "
                  f"{sec2:.1f} ({stop2 * 1e9:.1f} ns)\n")
        for key, value in figures.items():
            out.write(f"# {key} {value}\n")

    (lo_f, lo_band, lo_vt), (hi_f, hi_band, hi_vt) = ends
    print(f"# fmin_ghz at band {lo_band}, vtune {lo_vt:g} V, fine {FINE_MID}; fmax_ghz at band {hi_band}, "
          f"vtune {hi_vt:g} V, fine {FINE_MID}")
    print(f"fmin_ghz = {lo_f / 1e9:.5f}")
    print(f"fmax_ghz = {hi_f / 1e9:.5f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"coarse_step_max_pct = {figures['coarse_step_max_pct']:.4f}")
    print(f"fine_unit_max_pct = {fine_unit:.4f}")
    print(f"# fine bank on band {best} at {VT_MID:g} V: codes 0..{N_FINE - 1} rise monotonically; span from code "
          f"{FINE_MID}: down to code 0 and up to code {N_FINE - 1}")
    print(f"fine_span_down_pct = {span_down:.4f}")
    print(f"fine_span_up_pct = {span_up:.4f}")
    print(f"coarse_span_pct = {figures['coarse_span_pct']:.3f}")
    print(f"kvco_mhz_per_v = {kvco:.2f}")
    print(f"itail_ma = {itail:.3f}")
    print(f"pushing_mhz_per_v = {pushing:.2f}")


if __name__ == "__main__":
    main()
