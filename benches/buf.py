"""Command bench `buf`: duty cycle of the sampling clock at the output buffer. Prints `duty_pct = X`.

buf is driven by the VCO itself (spice/vco.spice over its five leaf cells, its tail from the bias
cell's vbtail), at the two ends of the specification's output range, 3.51 and 3.69 GHz: at each
corner and temperature that the bench runs at (both ends of the range, -40 and 105 C, as the range
rows), the coarse band whose tuning curve reaches that frequency nearest mid-rail, and the vtune
there, read off the vco bench's table at that corner and temperature (fine code 8; ENDS below was
written by tools/buf_points.py from the tables of the runs that it names). The swing
that the buffer sees differs between the two ends and is least at the slow corner cold (about 0.3 V a
side there; 0.24 V on band 0, below the output range, where the buffer still gives 49%: notes/buf-no-clock-slow-cold.md). The codes are tied to
the rails (vddd, vss); vtune comes from the bench's source (what the loop filter holds in lock). Each buf output carries
about 50 fF of cap_cmim for the ADC's clock pin, and clk also clocks the divider (spice/div.spice,
ratio code 8, N = 24, the ratio bits from kit buffers) as in the loop. A 0.2 pC kick across the tank
at 0.1 ns starts the oscillator (a noiseless simulator has nothing else to start it from); clk starts
low and clkb high (.ic), as the divider needs a clock at a rail for its operating point. The duty of
clk and of clkb is measured at vdd/2 over CYCLES cycles after a START of start-up; the figure printed
is the one farthest from 50% over both outputs and both ends (the mean duty of each, and the worst
single cycle, are printed as comments). An output that does not cross vdd/2 at all after START is a
stopped clock, the worst duty there is: it counts as 0% (stuck low) or 100% (stuck high).

Under sign-off the environment gives SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_TEMP; outside it, `python3 benches/buf.py [CORNER [RUNDIR [TEMP]]]` prepares a header with
tools/sim.py (TEMP defaults to the corner's own). Exits non-zero when a simulation fails, the duty
cannot be measured or the bench holds no operating points for the corner and temperature.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import edges  # noqa: E402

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
FINE_MID = 8
FMAX = 4.0e9                   # for the time step: 50 steps a cycle above the top of the range
START, CYCLES = 8e-9, 24


CELLS = ("coil", "vco_core", "varactor", "cbank_coarse", "cbank_fine", "buf", "tspc23", "bias")


def bits(value, width):
    return ["vddd" if (value >> k) & 1 else "vss" for k in reversed(range(width))]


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


def deck(band, vtune, header, netlist, name):
    tmax = 1.0 / (FMAX * 50)
    tstop = START + (CYCLES + 2) / 3.3e9
    codes = " ".join(bits(band, 5) + bits(FINE_MID, 4))
    return f"""* buf bench, driven by the VCO on band {band} at vtune {vtune} V
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice/vco.spice'}"
.include "{ROOT / 'spice/div.spice'}"
Vdda vdda 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vss vss 0 0
Vtune vtune 0 {vtune}
Xbias vss vbn vbp vbtail vmid vthi vtlo vdda vss bias
Xvco outp outn vtune {codes} vbtail vdda vss vco
Ikick outn outp pulse(0 2m 0.1n 20p 20p 60p 1)
Xbuf outp outn clk clkb vddb vss buf
XCadcp clk vss cap_cmim w=5.6u l=5.6u
XCadcn clkb vss cap_cmim w=5.6u l=5.6u
* the divider as clk's second load, ratio code 8 from kit buffers
Xb3 r3 vddd vddd vss sg13g2_buf_1
Xb2 r2 vss vddd vss sg13g2_buf_1
Xb1 r1 vss vddd vss sg13g2_buf_1
Xb0 r0 vss vddd vss sg13g2_buf_1
Xdiv clk r3 r2 r1 r0 fb vddd vss div
Xlck lclk fb vddd vss sg13g2_buf_1
* the divider's clock starts low (clkb high): buf holds both at its last stage's switching point at DC,
* where the divider's TSPC cells have no unique DC state (xschem/buf.sch)
.ic v(clk)=0 v(clkb)={{vdd}}
.control
option method=trap rshunt=1e8
tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}
meas tran ibuf avg i(vddb) from={START:.4g} to={tstop:.4g}
echo "ibuf_a = $&ibuf" > {name}.meas
wrdata {name}.dat v(clk) v(clkb)
.endc
.end
"""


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
        (rundir / f"{name}.cir").write_text(deck(band, vtune, header, netlist, name))
        done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=rundir, env=env, capture_output=True, text=True)
        (rundir / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SystemExit(f"buf: ngspice failed ({rundir / name}.log)")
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
    print(f"duty_pct = {worst:.2f}")


if __name__ == "__main__":
    main()
