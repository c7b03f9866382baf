"""Run an ngspice deck at one corner while designing a block, outside a sign-off run.

    python3 tools/sim.py CORNER DECK [RUNDIR]

It writes RUNDIR/header.spice with the kit's model sections, temperature and parameters of the
corner as signoff/pll.limits.toml gives them, RUNDIR/cells.spice with every netlisted leaf cell in
build/xschem (a drawn cell, one with layout/CELL.tcl, as its extraction build/pex/CELL.spice, as the sign-off
simulates it; it stops if `make layout` has not built that), and RUNDIR/.spiceinit (one thread, the kit's compiled models), then runs ngspice in
batch in RUNDIR. A deck includes "header.spice" and "cells.spice" and the levels it needs from
spice/. Sign-off runs use signoff's own header instead ($SIGNOFF_HEADER); this is for design work.
"""
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner {name} in signoff/pll.limits.toml")


def header(entry, temp=None):
    folder = MODELS / "models"
    sections = {"MOSlv": f"mos_{entry['process']}", "MOShv": f"mos_{entry['process']}",
                "RES": f"res_{entry.get('res', 'typ')}", "CAP": f"cap_{entry.get('cap', 'typ')}",
                "HBT": f"hbt_{entry.get('hbt', 'typ')}", "DIO": f"dio_{entry['process'] if entry['process'] in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".temp {entry['temp'] if temp is None else temp}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    lines += [f'.include "{STDCELLS}"']
    return "\n".join(lines) + "\n"


def prepare(name, rundir, temp=None):
    # absolute: the decks include header.spice and cells.spice by this path and ngspice runs in the
    # run's own folder, which also resolves a relative SPICE_USERINIT_DIR from there
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "header.spice").write_text(f"* corner {name}\n" + header(corner(name), temp))
    cells = []
    for p in sorted((ROOT / "build/xschem").glob("*.spice")):
        pex = ROOT / "build/pex" / p.name
        if (ROOT / "layout" / f"{p.stem}.tcl").is_file():
            if not pex.is_file():
                raise SystemExit(f"{p.stem} is drawn but {pex} is missing: run `make layout`")
            p = pex
        cells.append(p)
    (rundir / "cells.spice").write_text("".join(path.read_text() for path in cells))
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (rundir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(f"osdi {p}\n" for p in osdi))
    return rundir


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    name, deck = argv[1], Path(argv[2]).resolve()
    rundir = prepare(name, argv[3] if len(argv) > 3 else ROOT / "build/sim" / f"{deck.stem}.{name}")
    target = rundir / deck.name
    if target != deck:
        target.write_text(deck.read_text())
    done = subprocess.run(["ngspice", "-b", target.name], cwd=rundir)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
