"""Pump DC bench: up/down current match of the charge pump alone, each switch held on.

    python3 benches/pump_dc.py [--corner typical] [--temp T] [--rundir DIR] [--cell FILE]

Under sign-off (a command bench of kind analog, cell cp) the environment gives SIGNOFF_HEADER,
SIGNOFF_NETLIST (the pump cell alone) and SIGNOFF_DIR, and the bench works there; outside it the
script writes its own header with tools/sim.prepare at the corner and temperature given (the corner's
own temperature by default) in --rundir, and takes the pump from build/xschem/cp.spice (or --cell).

Bench: the pump's bias inputs are made as the bias cell makes them, from the bench's ideal 25 uA
reference: the reference is drawn from a pmos diode of the bias cell's core unit (16u/2u, the diode
MP2 whose gate is vbp), and four such units (the bias cell's MP3, m=4, gate vbp) feed the nmos diode
MNB (8u/2u, m=4), whose gate is vbn. vmid (the preset level, seen only by the pump's off pass gate)
is held at vdd/2 as the bias cell's divider makes it. The codes are those that the logic's
band-to-icp table uses (ICP_TABLE_RESET of rtl/regs.sv: 4 and 3). For each code two copies of the
pump share the bias: one with up held on (up high, upb low, dn low, dnb high), one with dn held on;
preset low; every logic pin tied to a rail. Each copy's output is held by its own voltage source at
0.35, 0.6 and 0.85 V (one operating point each), and the source's current is the pump's current.

Prints, for each code and voltage, a comment line (starting with '#') with the signed match and both
currents, then `mismatch_pct = X`: |Iup - Idn| over their mean, in % (tools/pump_measure.mismatch_pct).
Exits non-zero when ngspice fails or reports an error, or a value is missing or garbled.
pump.py's current decks (its --currents) call current_deck and measure below. The pump holds kit
standard cells (inv_1, nor2b_1): the header must include the kit's standard-cell netlist (tools/sim's
does; a sign-off configuration lists it under [spice] include).

Run time: one ngspice process of three operating points, 2.6 to 5.9 s a corner and temperature on this
machine (4 pump copies; the fast corner at -40 C the longest), so about 20 s for the row's six runs.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import pump_measure as pm  # noqa: E402

VOLTS = (0.35, 0.6, 0.85)
IREF = 25e-6
TAG = "pumpdc"
ERROR_WORDS = ("error", "singular matrix", "timestep too small", "no such command", "failed")

# the bias inputs as the bias cell makes them (xschem/bias.sch: MP2, MP3, MNB), from the bench's reference
BIAS = """* the bias inputs as the bias cell makes them, from the bench's ideal {iref_ua:g} uA reference
iref vbp 0 {iref:.6e}
xmp2 vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=1
xmp3 vbn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=4
xmnb vbn vbn 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=4
vmid vmid 0 {{vdd/2}}
"""


def table_codes(path=ROOT / "rtl/regs.sv"):
    """The icp codes that the band-to-icp table's reset line (ICP_TABLE_RESET) uses, sorted."""
    text = Path(path).read_text()
    match = re.search(r"ICP_TABLE_RESET\s*\[\s*32\s*\]\s*=\s*'\{([^}]*)\}", text)
    if not match:
        raise pm.MeasureError(f"no ICP_TABLE_RESET line in {path}")
    values = [int(word) for word in match.group(1).replace(",", " ").split()]
    if len(values) != 32 or not all(0 <= v <= 15 for v in values):
        raise pm.MeasureError(f"ICP_TABLE_RESET in {path} is not 32 codes of 0..15")
    return sorted(set(values))


def current_deck(header, netlist, codes, volts):
    """The deck: the bias as above, and for each code an up copy and a down copy of cp, each output held
    by its own source; one operating point at each voltage, each echoed as TAG icp= vout= iup= idn=."""
    lines = [f"* pump current deck: up and down held on, icp {', '.join(str(c) for c in codes)}, output at "
             f"{', '.join(f'{v:g}' for v in volts)} V",
             f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
             BIAS.format(iref=IREF, iref_ua=IREF * 1e6).rstrip()]
    for code in codes:
        bits = " ".join("vdd" if (code >> k) & 1 else "0" for k in (3, 2, 1, 0))
        # pins: up upb dn dnb icp[3..0] preset vbn vbp vmid out vdd vss
        lines.append(f"xup{code} vdd 0 0 vdd {bits} 0 vbn vbp vmid oup{code} vdd 0 cp")
        lines.append(f"xdn{code} 0 vdd vdd 0 {bits} 0 vbn vbp vmid odn{code} vdd 0 cp")
        lines.append(f"vup{code} oup{code} 0 {volts[0]:.6f}")
        lines.append(f"vdn{code} odn{code} 0 {volts[0]:.6f}")
    lines += [".control", f"foreach v {' '.join(f'{v:.6f}' for v in volts)}"]
    for code in codes:
        lines += [f"  alter vup{code} dc = $v", f"  alter vdn{code} dc = $v"]
    lines.append("  op")
    # i(vX) is the current from the pump's output through the holding source: positive when the pump
    # sources (up), negative when it sinks (down)
    for code in codes:
        lines.append(f'  echo "{TAG} icp={code} vout=$v iup=$&i(vup{code}) idn=$&i(vdn{code})"')
    lines += ["end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(header, netlist, rundir, codes, volts, name="pump_dc.sp"):
    """{(code, vout): (Iup, Idn)} in A (magnitudes) from one ngspice run of the current deck in RUNDIR.
    A failed run, an ngspice error word, or a missing or garbled value raises MeasureError."""
    rundir = Path(rundir)
    (rundir / name).write_text(current_deck(header, netlist, codes, volts))
    done = subprocess.run(["ngspice", "-b", name], cwd=rundir, capture_output=True, text=True)
    out = done.stdout + done.stderr
    (rundir / (name + ".log")).write_text(out)
    if done.returncode != 0:
        raise pm.MeasureError(f"ngspice failed on the pump current deck (see {rundir / (name + '.log')})")
    for word in ERROR_WORDS:
        if word in out.lower():
            raise pm.MeasureError(f"ngspice reported '{word}' on the pump current deck "
                                  f"(see {rundir / (name + '.log')})")
    return pm.dc_currents(out, codes, volts, TAG)


def setup(args):
    """(header, netlist, rundir) from sign-off's environment or a local preparation."""
    if os.environ.get("SIGNOFF_HEADER"):
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    import sim
    temp = args.temp if args.temp is not None else sim.corner(args.corner)["temp"]
    rundir = Path(args.rundir or ROOT / "build/sim" / f"pump_dc.{args.corner}.{temp:g}").resolve()
    sim.prepare(args.corner, rundir, temp)
    cell = Path(args.cell).resolve() if args.cell else ROOT / "build/xschem/cp.spice"
    if not cell.exists():
        raise SystemExit(f"pump_dc bench: netlist missing: {cell} (run make netlist)")
    return rundir / "header.spice", cell, rundir


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--temp", type=float, default=None, help="temperature (C); default the corner's")
    parser.add_argument("--rundir", default=None)
    parser.add_argument("--cell", default=None, help="the pump's netlist (default build/xschem/cp.spice)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    header, netlist, rundir = setup(args)
    rundir.mkdir(parents=True, exist_ok=True)
    try:
        codes = table_codes()
        currents = measure(header, netlist, rundir, codes, VOLTS)
        rows = []
        for code in codes:
            for vout in VOLTS:
                i_up, i_dn = currents[(code, round(vout, 6))]
                rows.append((code, vout, i_up, i_dn, pm.mismatch_pct(i_up, i_dn)))
    except pm.MeasureError as err:
        print(f"pump_dc bench: {err}", file=sys.stderr)
        return 1
    for code, vout, i_up, i_dn, signed in rows:
        print(f"# icp {code}, output {vout:.2f} V: up {i_up * 1e6:.3f} uA, down {i_dn * 1e6:.3f} uA, "
              f"up - down {signed:+.3f} % of their mean")
        print(f"mismatch_pct = {abs(signed):.4f}")
    print(f"# one ngspice run, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
