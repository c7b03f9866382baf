"""Command bench `buf`: duty cycle of the sampling clock at the output buffer, and the power-down
current. Prints `duty_pct = X` and `pd_current_ua = Y`.

buf is driven by the VCO itself (spice/vco.spice over its five leaf cells, its tail from the bias
cell's vbtail), at the two ends of the specification's output range, 3.51 and 3.69 GHz: at each
corner and temperature that the bench runs at (both ends of the range, -40 and 105 C, as the range
rows), the coarse band whose tuning curve reaches that frequency nearest mid-rail, and the vtune
there, read off the vco bench's table at that corner and temperature (ENDS below was written by
tools/buf_points.py from the tables of the runs that it names, with the former 4-bit fine bank at its
middle code 8). The fine bank runs at its middle code, 16, at which the 5-bit bank gives the 4-bit
bank's code-8 frequencies to within 0.011% (typical, 27 C, bands 0, 16 and 31 at 0.6 V; vco bench,
transistors (schematic)). The swing
that the buffer sees differs between the two ends and is least at the slow corner cold (about 0.3 V a
side there; 0.24 V on band 0, below the output range, where the buffer still gives 49%: notes/buf-no-clock-slow-cold.md). The codes are tied to
the rails (the bench's logic supply vddl, vss); vtune comes from the bench's source (what the loop filter holds in lock). Each buf output carries
about 50 fF of cap_cmim for the ADC's clock pin, and clk also clocks the divider (spice/div.spice,
ratio code 8, N = 24, the ratio bits from kit buffers) as in the loop. A 0.2 pC kick across the tank
at 0.1 ns starts the oscillator (a noiseless simulator has nothing else to start it from). pd (buf's
and the divider's) is low, the bias cell's too; clk starts low and clkb high (.ic), as the loop's reset
state, and the divider's nodes start from its power-down state (below). The duty of
clk and of clkb is measured at vdd/2 over CYCLES cycles after a START of start-up; the figure printed
is the one farthest from 50% over both outputs and both ends (the mean duty of each, and the worst
single cycle, are printed as comments). An output that does not cross vdd/2 at all after START is a
stopped clock, the worst duty there is: it counts as 0% (stuck low) or 100% (stuck high).

pd_current_ua: the supply current of the loop's blocks in this deck, the bias cell and the VCO (vdda),
buf (vddb) and the divider (vddd), with pd high on all three (the bench's kit cells have their own
supply, vddl), on the first end's band and vtune: the end of a 10 ms transient held in power-down,
Gear integration (PD_HOLD; the divider's dynamic nodes leak to their own levels over milliseconds at
-40 C, and the buffer's stage-1 and stage-2 nodes settle on leakage alone), the currents at 1 ms
printed as well; they must agree within PD_SETTLED. The parts are printed as a comment.

Operating points: every deck is preceded by its start run (model/blocks.py run_started: the circuit
switched on from 0 V, its node voltages the operating point's start), the duty decks' from the same
circuit with buf and the divider in power-down, and the divider's nodes are held at their start values
through the operating point (.ic: the states its power-down gives them; its dynamic nodes have no DC
level of their own); no shunt from the nodes to ground (with 1 Tohm, rshunt=1e12, the power-down
current read 1.83 nA at slow, -40 C against 1.45 nA without). An operating point that reports a singular matrix or falls back to gmin stepping, source
stepping or a transient operating point fails the run.

Under sign-off the environment gives SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_TEMP; outside it, `python3 benches/buf.py [CORNER [RUNDIR [TEMP]]]` prepares a header with
tools/sim.py (TEMP defaults to the corner's own). Exits non-zero when a simulation fails, the duty
or the power-down current cannot be measured or the bench holds no operating points for the corner
and temperature.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import edges  # noqa: E402
import blocks  # noqa: E402

# (coarse band, vtune) at 3.51 GHz and at 3.69 GHz, at each corner and temperature
# Written by tools/buf_points.py from the vco bench's tables at each corner and temperature
# (`python3 benches/vco.py --corner C --temp T`, runs vco_new/C.T on this buffer and the VCO).
ENDS = {
    ("typical", -40): ((12, 0.539), (24, 0.617)),
    ("typical", 105): ((12, 0.593), (24, 0.676)),
    ("slow", -40): ((21, 0.567), (31, 0.753)),
    ("slow", 105): ((21, 0.62), (31, 0.811)),
    ("fast", -40): ((0, 0.669), (15, 0.525)),
    ("fast", 105): ((1, 0.568), (15, 0.591)),
}
FINE_BITS, FINE_MID = blocks.FINE_BITS, blocks.FINE_MID   # the fine bank's width and middle code (16)
FMAX = 4.0e9                   # for the time step: 50 steps a cycle above the top of the range
START, CYCLES = 8e-9, 24
OPTIONS = "method=trap"
HELD = ("xdiv.",)                   # nodes held at their start values through the operating point
PD_HOLD, PD_CHECK, PD_SETTLED = 10e-3, 1e-3, 0.05   # power-down transient, its check time, agreement


CELLS = ("coil", "vco_core", "varactor", "cbank_coarse", "cbank_fine", "buf", "tspc23", "bias")


def bits(value, width):
    return ["vddl" if (value >> k) & 1 else "vss" for k in reversed(range(width))]


def setup():
    """(header, netlist, rundir, vdd, corner, temp)."""
    if os.environ.get("SIGNOFF_HEADER"):
        try:
            return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                    os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]))
        except (KeyError, ValueError) as err:
            raise SystemExit(f"buf: sign-off environment incomplete ({err})")
    import sim
    corner = sys.argv[1] if len(sys.argv) > 1 else "typical"
    temp = float(sys.argv[3]) if len(sys.argv) > 3 else float(sim.corner(corner)["temp"])
    rundir = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "build/sim" / f"buf.{corner}.{temp:g}").resolve()
    sim.prepare(corner, rundir, temp=temp)
    cells = rundir / "buf_cells.spice"
    cells.write_text("".join((ROOT / "build/xschem" / f"{c}.spice").read_text() for c in CELLS))
    return rundir / "header.spice", cells, rundir, float(sim.corner(corner)["vdd"]), corner, temp


def deck(band, vtune, header, netlist, name, mode="run"):
    """The bench's deck on BAND at VTUNE. MODE "run": the duty transient, pd low; "start": the same
    circuit with buf and the divider in power-down (the state the run starts from: its start run,
    run_started); "power_down": the power-down current, pd high on the bias cell, buf and the divider,
    a transient of PD_HOLD."""
    tmax = 1.0 / (FMAX * 50)
    tstop = START + (CYCLES + 2) / 3.3e9
    codes = " ".join(bits(band, 5) + bits(FINE_MID, FINE_BITS))
    if mode not in ("run", "start", "power_down"):
        raise ValueError(f"deck mode {mode!r}")
    pd_level = "0" if mode == "run" else "{vdd}"
    bias_pd = "pd" if mode == "power_down" else "vss"
    # the start-up kick (none in power-down: the tank would ring through the long transient's steps)
    kick = "" if mode == "power_down" else "Ikick outn outp pulse(0 2m 0.1n 20p 20p 60p 1)\n"
    if mode == "power_down":
        probes = "i(vdda) i(vddb) i(vddd) v(clk) v(clkb) v(fb)"
        control = [f"option {OPTIONS}", "option method=gear", f"save {probes}",
                   f"tran 1n {PD_HOLD:.4g} 0 {PD_HOLD / 10:.4g}", "let last = length(time) - 1",
                   *[f"meas tran {n}_check find {v} at={PD_CHECK:.4g}" for n, v in
                     (("ia", "i(vdda)"), ("ib", "i(vddb)"), ("id", "i(vddd)"))],
                   "print " + " ".join(f"{v}[last]" for v in probes.split())]
        start = ""
    else:
        control = [f"option {OPTIONS}",
                   f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}",
                   f"meas tran ibuf avg i(vddb) from={START:.4g} to={tstop:.4g}",
                   f'echo "ibuf_a = $&ibuf" > {name}.meas',
                   f"wrdata {name}.dat v(clk) v(clkb)"]
        start = """* the divider's clock starts low (clkb high), as the loop's reset state; the divider's nodes start from
* its power-down state (the start run, held through the operating point)
.ic v(clk)=0 v(clkb)={vdd}
"""
    body = "\n".join(control)
    title = {"run": "", "start": ", buf and the divider in power-down", "power_down": ", power-down"}[mode]
    return f"""* buf bench, driven by the VCO on band {band} at vtune {vtune} V{title}
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice/vco.spice'}"
.include "{ROOT / 'spice/div.spice'}"
* supplies: the loop's blocks (vdda: bias cell and VCO; vddb: buf; vddd: the divider) and the
* bench's own kit cells and codes (vddl: the ratio bits' buffers, fb's load)
Vdda vdda 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Vss vss 0 0
Vtune vtune 0 {vtune}
* pd, the logic's power-down (buf's and the divider's; the bias cell's in the power-down deck)
Vpd pd 0 {pd_level}
Xbias {bias_pd} vbn vbp vbtail vmid vthi vtlo vdda vss bias
Xvco outp outn vtune {codes} vbtail vdda vss vco
{kick}Xbuf outp outn pd clk clkb vddb vss buf
XCadcp clk vss cap_cmim w=5.6u l=5.6u
XCadcn clkb vss cap_cmim w=5.6u l=5.6u
* the divider as clk's second load, ratio code 8 from kit buffers
Xb3 r3 vddl vddl vss sg13g2_buf_1
Xb2 r2 vss vddl vss sg13g2_buf_1
Xb1 r1 vss vddl vss sg13g2_buf_1
Xb0 r0 vss vddl vss sg13g2_buf_1
Xdiv clk r3 r2 r1 r0 pd fb vddd vss div
Xlck lclk fb vddl vss sg13g2_buf_1
{start}.control
{body}
.endc
.end
"""


def run(rundir, name, text, env, start_text=None):
    """One deck after its start run (model/blocks.py run_started); its printed output."""
    try:
        return blocks.run_started(rundir, name, text, env, held=HELD, start_text=start_text)
    except blocks.BlockError as err:
        raise SystemExit(f"buf: {err}")


def printed(out, name):
    """The value printed for NAME (`NAME = value`, or a meas line `NAME = value ...`), exactly once."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", out)
    if len(found) != 1:
        raise SystemExit(f"buf: {len(found)} values printed for {name}, need exactly one")
    return float(found[0])


def power_down_current(out):
    """(total, parts) in A from the power-down deck's output: the supply currents at PD_HOLD (vdda,
    vddb, vddd; positive when drawn), which must agree with those at PD_CHECK within PD_SETTLED."""
    parts = {}
    for key, supply in (("ia", "vdda"), ("ib", "vddb"), ("id", "vddd")):
        end, check = -printed(out, f"i({supply})[last]"), -printed(out, f"{key}_check")
        if not (end > 0 and check > 0) or abs(end - check) > PD_SETTLED * end:
            raise SystemExit(f"buf: the power-down current of {supply} is not settled or not drawn "
                             f"({check:.4g} A at {PD_CHECK:g} s, {end:.4g} A at {PD_HOLD:g} s)")
        parts[supply] = end
    return sum(parts.values()), parts


def main():
    header, netlist, rundir, vdd, corner, temp = setup()
    rundir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(rundir))
    figures = []
    key = (corner, int(round(temp)))
    if key not in ENDS or abs(temp - key[1]) > 1e-6:
        raise SystemExit(f"buf: no operating points for corner {corner} at {temp:g} C")
    print(f"# corner {corner}, {temp:g} C")
    for band, vtune in ENDS[key]:
        name = f"buf_band{band}"
        for old in (rundir / f"{name}.dat", rundir / f"{name}.meas"):
            old.unlink(missing_ok=True)
        run(rundir, name, deck(band, vtune, header, netlist, name), env,
            start_text=deck(band, vtune, header, netlist, name, "start"))
        time, (clk, clkb) = edges.read_wrdata(rundir / f"{name}.dat", 2)
        meas = dict(line.split(" = ") for line in (rundir / f"{name}.meas").read_text().splitlines() if " = " in line)
        try:
            ibuf = -float(meas["ibuf_a"])
        except (KeyError, ValueError):
            raise SystemExit(f"buf: supply current not measured ({rundir / name}.meas)")
        for label, wave in (("clk", clk), ("clkb", clkb)):
            mean, worst, stuck = edges.clock_duty(time, wave, vdd / 2, start=START, min_cycles=CYCLES - 2)
            figures.append(mean)
            state = f"stuck {'high' if mean > 50 else 'low'} after {START * 1e9:g} ns" if stuck else f"worst cycle {worst:.2f}%"
            print(f"# band {band}, vtune {vtune} V, {label}: duty {mean:.2f}% ({state}), buf supply {ibuf * 1e3:.2f} mA")
    worst = max(figures, key=lambda d: abs(d - 50.0))
    band, vtune = ENDS[key][0]
    out = run(rundir, "buf_pd", deck(band, vtune, header, netlist, "buf_pd", "power_down"), env)
    total, parts = power_down_current(out)
    levels = {n: printed(out, f"v({n})[last]") for n in ("clk", "clkb", "fb")}
    print(f"# power-down (pd high {PD_HOLD * 1e3:g} ms, band {band}, vtune {vtune} V): bias cell and VCO "
          f"{parts['vdda'] * 1e6:.4g} uA, buf {parts['vddb'] * 1e6:.4g} uA, divider {parts['vddd'] * 1e6:.4g} uA; "
          + ", ".join(f"{n} {v:.3f} V" for n, v in levels.items()))
    if not (levels["clk"] < 0.1 * vdd and levels["clkb"] > 0.9 * vdd and levels["fb"] < 0.1 * vdd):
        raise SystemExit(f"buf: in power-down clk, clkb and fb are not held low, high and low: {levels}")
    print(f"duty_pct = {worst:.2f}")
    print(f"pd_current_ua = {total * 1e6:.4g}")


if __name__ == "__main__":
    main()
