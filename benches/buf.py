"""Command bench `buf`: duty cycle of the sampling clock at the output buffer. Prints `duty_pct = X`.

buf is driven by a VCO stand-in, a differential sine around 1.2 V (the LC VCO's common mode at its coil's
centre tap) through 75 ohm a side, at 3.6 GHz with 0.4 and 0.6 V a side (the VCO's range of swing).
Each output carries about 50 fF of cap_cmim for the ADC's clock pin, and clk also clocks the divider
(spice/div.spice, ratio code 8, N = 24, the ratio bits from kit buffers) as in the loop. The duty of clk
and of clkb is measured at vdd/2 over the cycles after a 3 ns start; the figure printed is the one
farthest from 50% over both outputs and both swings (the mean duty of each, and the worst single cycle
is printed as a comment). Later this bench is to take the VCO itself as its source.

Under sign-off the environment gives SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR; outside it,
`python3 benches/buf.py [CORNER [RUNDIR]]` prepares a header with tools/sim.py. Exits non-zero when a
simulation fails or the duty cannot be measured.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import edges  # noqa: E402

FIN = 3.6e9
RSRC = 75
SWINGS = (0.4, 0.6)
START, CYCLES = 3e-9, 24


def setup():
    if os.environ.get("SIGNOFF_HEADER"):
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    import sim
    corner = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_CORNER", "typical")
    rundir = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "build/sim" / f"buf.{corner}")
    sim.prepare(corner, rundir)
    cells = rundir / "buf_cells.spice"
    cells.write_text("".join((ROOT / "build/xschem" / f"{c}.spice").read_text() for c in ("buf", "tspc23")))
    return rundir / "header.spice", cells, rundir, float(sim.corner(corner)["vdd"])


def deck(amp, header, netlist, name):
    tmax = 1.0 / (FIN * 50)
    tstop = START + (CYCLES + 1) / FIN
    return f"""* buf bench, {amp} V a side at {FIN / 1e9:.2f} GHz
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice/div.spice'}"
Vddb vddb 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vss vss 0 0
Vsp sp 0 SIN(1.2 {amp} {FIN} 0 0 0)
Vsn sn 0 SIN(1.2 {amp} {FIN} 0 0 180)
Rsp sp inp {RSRC}
Rsn sn inn {RSRC}
Xbuf inp inn clk clkb vddb vss buf
XCadcp clk vss cap_cmim w=5.6u l=5.6u
XCadcn clkb vss cap_cmim w=5.6u l=5.6u
* the divider as clk's second load, ratio code 8 from kit buffers
Xb3 r3 vddd vddd vss sg13g2_buf_1
Xb2 r2 vss vddd vss sg13g2_buf_1
Xb1 r1 vss vddd vss sg13g2_buf_1
Xb0 r0 vss vddd vss sg13g2_buf_1
Xdiv clk r3 r2 r1 r0 fb vddd vss div
Xlck lclk fb vddd vss sg13g2_buf_1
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
    header, netlist, rundir, vdd = setup()
    rundir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(rundir))
    figures = []
    for amp in SWINGS:
        name = f"buf_{amp:.2f}".replace(".", "p")
        for old in (rundir / f"{name}.dat", rundir / f"{name}.meas"):
            old.unlink(missing_ok=True)
        (rundir / f"{name}.cir").write_text(deck(amp, header, netlist, name))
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
            mean, worst = edges.duty(time, wave, vdd / 2, start=START, min_cycles=CYCLES - 2)
            figures.append(mean)
            print(f"# {amp} V a side, {label}: duty {mean:.2f}% (worst cycle {worst:.2f}%), buf supply {ibuf * 1e3:.2f} mA")
    worst = max(figures, key=lambda d: abs(d - 50.0))
    print(f"duty_pct = {worst:.2f}")


if __name__ == "__main__":
    main()
