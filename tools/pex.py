#!/usr/bin/env python3
"""The project's own extraction of a drawn cell, for simulation: capacitance only, parallel fingers merged.

    python3 tools/pex.py CELL build/layout/CELL.gds build/xschem/CELL.spice build/pex/CELL.spice

Why: Magic's plain extraction writes every finger of a multi-finger device (and every dummy) as its own
instance, and an OSDI instance costs the same at every Newton iteration whatever its width: the drawn
pump came out with 211 PSP instances and the bias cell with 76, against 48 (plus nine kit gates) and 19
in their schematics, which would make the closed-loop deck about 38% slower. So this extraction is
Magic's own (the same commands as the sign-off's, with `ext2spice merge aggressive`): fingers that share
gate, drain, source and bulk become one instance with M=, which simulates the same (aggressive also
folds parallel devices of unequal width into the count of equal ones of the same total width: in the
pump only the dummy on dnb, 8 x 4u and 4 x 2u written as 10 x 4u, a gate load of the same area whose
other terminals are all vss; `merge conservative` would keep it as two instances), and a dummy with all
four terminals on one net (it carries no current and its capacitances join a net to itself) is dropped,
and so is a coupling that Magic writes as exactly 0.
signoff/pll.toml hands the result to signoff as the cell's `extracted` netlist; signoff matches it with
the schematic and compares its capacitance with Magic's before any bench uses it.

What it writes: `.subckt CELL` with the schematic's ports in the schematic's order, every MOS line with
pre_layout=0 (as the sign-off's extraction gives it: the layout's own overlap and junction capacitances
are in the netlist, so the model card must not add its pre-layout estimate), a node name `x1/n` written
`x1_n`, devices by name and capacitors by their nodes (Magic's order changes from run to run), and a
node that touches no device given a 1e15 ohm leak to ground as the sign-off's own
extraction gives it (without it the operating point's matrix is singular). It fails (exit 1) on a missing file, a GDS that Magic reads no cell from, a port of the
schematic that the layout has no net of, or a line it can't read.
"""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists "{cell}"] eq 0}} {{ error "the cell {cell} was not read" }}
load {cell}
flatten -nolabels -dotoplabels {cell}_flat
load {cell}_flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice merge aggressive
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}_flat.spice
puts "PEX FINISHED"
quit -noprompt
"""

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class PexError(Exception):
    pass


def subckt_ports(netlist_text, cell):
    """The port list of `.subckt CELL ...` in a SPICE netlist (continuation lines joined)."""
    lines = join_continuations(netlist_text)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w]
            if not ports:
                raise PexError(f".subckt {cell} has no ports")
            return ports
    raise PexError(f"no .subckt {cell} in the schematic netlist")


def join_continuations(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise PexError("a continuation line with nothing before it")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def node(name):
    return name.replace("/", "_")


def rewrite(magic_text, cell, ports):
    """Magic's flat netlist of CELL_flat -> `.subckt CELL ports` (schematic order), MOS with pre_layout=0,
    shorted dummies dropped. Returns (text, counts)."""
    lines = join_continuations(magic_text)
    start = [i for i, l in enumerate(lines) if l.split()[:1] == [".subckt"]]
    ends = [i for i, l in enumerate(lines) if l.strip().lower() == ".ends"]
    if len(start) != 1 or len(ends) != 1 or ends[0] < start[0]:
        raise PexError("Magic's netlist holds no single .subckt ... .ends")
    body = lines[start[0] + 1:ends[0]]
    out, nets, device_nets = [], set(), set()
    counts = {"mos": 0, "merged_m": 0, "dropped": 0, "cap": 0, "other": 0, "floating": 0}
    for line in body:
        s = line.split("$")[0].strip()   # Magic's trailing comments ("$ **FLOATING")
        if not s or s.startswith("*"):
            continue
        words = s.split()
        head = words[0][0].upper()
        if head == "X":
            params = [w for w in words[1:] if "=" in w]
            pos = [w for w in words[1:] if "=" not in w]
            if len(pos) < 2:
                raise PexError(f"can't read the device line: {s}")
            model, terms = pos[-1], [node(t) for t in pos[:-1]]
            if model in MOS:
                if len(terms) != 4:
                    raise PexError(f"a MOS line without four terminals: {s}")
                if len(set(terms)) == 1:
                    counts["dropped"] += 1
                    continue
                counts["mos"] += 1
                m = [p for p in params if p.lower().startswith("m=")]
                counts["merged_m"] += int(float(m[0].split("=")[1])) if m else 1
                if not any(p.lower().startswith("pre_layout=") for p in params):
                    params.append("pre_layout=0")
            else:
                counts["other"] += 1
            nets.update(terms)
            device_nets.update(terms)
            out.append(" ".join([words[0]] + terms + [model] + params))
        elif head == "C":
            if len(words) != 4 or not re.fullmatch(r"[0-9.eE+-]+[a-zA-Z]*", words[3]):
                raise PexError(f"can't read the capacitor line: {s}")
            a, b = node(words[1]), node(words[2])
            if float(re.match(r"[0-9.eE+-]+", words[3]).group()) == 0.0:
                continue          # Magic writes some couplings as exactly 0
            counts["cap"] += 1
            nets.update((a, b))
            out.append(f"{words[0]} {a} {b} {words[3]}")
        else:
            raise PexError(f"an element this extraction does not expect: {s}")
    # a conductor that touches no device (a resistor body's poly between its contacts, a loose piece of
    # metal) is joined to the rest only through capacitors: give it the same 1e15 ohm leak to ground
    # that the sign-off's own extraction gives such a node, so that an operating point exists
    # Magic writes the couplings in an order that differs from run to run (the same set), and ngspice's
    # figures then differ in their third or fourth digit: devices by name and capacitors by their two
    # nodes (renumbered), so that the same layout gives the same netlist, byte for byte
    devices = sorted((l for l in out if l[0].upper() == "X"), key=lambda l: (len(l.split()[0]), l.split()[0]))
    caps = sorted(tuple(sorted(l.split()[1:3])) + (l.split()[3],) for l in out if l[0].upper() == "C")
    out = devices + [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps)]
    floating = sorted(n for n in nets if n not in device_nets and n not in ports)
    out += [f"Rfloat{i} {n} 0 1e15" for i, n in enumerate(floating)]
    counts["floating"] = len(floating)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise PexError(f"the layout has no net for the port(s) {' '.join(missing)}")
    if counts["mos"] == 0:
        raise PexError("the extracted netlist holds no transistor")
    text = "\n".join(
        [f"* {cell}: extracted from its layout by tools/pex.py (generated: Magic, capacitance only,",
         "* parallel fingers merged with M=, shorted dummies dropped)",
         f".subckt {cell} {' '.join(ports)}"] + out + [".ends", ""])
    return text, counts


def extract(cell, gds, schematic, dest):
    gds, schematic, dest = Path(gds).resolve(), Path(schematic), Path(dest).resolve()
    for f in (gds, schematic):
        if not f.is_file() or f.stat().st_size == 0:
            raise PexError(f"missing or empty: {f}")
    ports = subckt_ports(schematic.read_text(), cell)
    rc = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    dest.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=dest.parent) as tmp:
        script = Path(tmp) / "pex.tcl"
        script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                             cwd=tmp, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        (dest.parent / f"{cell}.pex.log").write_text(run.stdout + run.stderr)
        flat = Path(tmp) / f"{cell}_flat.spice"
        if "PEX FINISHED" not in run.stdout or not flat.is_file():
            raise PexError(f"Magic did not finish the extraction (see {dest.parent / (cell + '.pex.log')})")
        text, counts = rewrite(flat.read_text(), cell, ports)
    dest.write_text(text)
    return counts


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        counts = extract(*argv[1:])
    except PexError as e:
        print(f"pex: {argv[1]}: {e}", file=sys.stderr)
        return 1
    print(f"pex: {argv[1]}: {counts['mos']} MOS instances (M total {counts['merged_m']}), "
          f"{counts['dropped']} shorted dummies dropped, {counts['other']} other devices, {counts['cap']} capacitors, "
          f"{counts['floating']} nodes touching no device")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
