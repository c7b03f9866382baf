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

Operating points: every one must converge by Newton from its start. Plain Newton from ngspice's own
start does not converge on this deck (seen on the schematic and on both extractions: each point went
through gmin stepping), above all at the unit drains behind the off switches, which sit at a rail with
almost no current. So a start run comes first: the same deck on the pump's netlist with its wires
shorted (every resistor under WIRE_MAX_OHM, short_wires), powered up in a transient from 0 V (vdd,
the reference and vmid ramped over RAMP, uic: no operating point solved) to START_END; its final state
sets a .nodeset on every node of the netlist as given (a wire piece takes its shorted net's value),
and the operating points are then solved on that netlist. A gmin or source stepping fallback, ngspice's
transient op, "singular matrix" or any error word in either run fails the bench.

Prints, for each code and voltage, a comment line (starting with '#') with the signed match and both
currents, then `mismatch_pct = X`: |Iup - Idn| over their mean, in % (tools/pump_measure.mismatch_pct);
then, for each code and supply, comment lines with the largest drops between the pump's supply pin and
the sources of its transistors on that supply (by drain net; zero on a netlist without wire resistance).
Exits non-zero when ngspice fails or reports an error or a fallback, or a value is missing or garbled.
pump.py's current decks (its --currents) call current_deck and measure below. The pump holds kit
standard cells (inv_1, nor2b_1): the header must include the kit's standard-cell netlist (tools/sim's
does; a sign-off configuration lists it under [spice] include).

Run time on this machine (the start run and the operating points together): on the schematic or the
capacitance-only extraction 10 to 14 s a corner and temperature; on signoff's extraction with wire
resistance (signoff/cp.toml, about 3800 resistors) 50 to 72 s, so about 3.3 min for the row's six runs
at -j 2.
"""
import argparse
import math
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
# ngspice's fallbacks when Newton does not converge from its start: an operating point reached through
# one of them is not taken (the start run below gives Newton a start that needs none)
FALLBACK_WORDS = ("gmin stepping", "source stepping", "transient op")
# the start run: supplies and reference ramped from 0 over RAMP, the state read at START_END
RAMP = 100e-9
START_END = 1e-6
# wires shorted for the start run: every resistor element below this value (extracted wiring)
WIRE_MAX_OHM = 1e6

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


def copies(codes):
    """[(instance, [its nodes in the pump's port order])]: for each code an up copy and a down copy.
    Ports: up upb dn dnb icp[3..0] preset vbn vbp vmid out vdd vss."""
    out = []
    for code in codes:
        bits = ["vdd" if (code >> k) & 1 else "0" for k in (3, 2, 1, 0)]
        out.append((f"xup{code}", ["vdd", "0", "0", "vdd"] + bits + ["0", "vbn", "vbp", "vmid", f"oup{code}", "vdd", "0"]))
        out.append((f"xdn{code}", ["0", "vdd", "vdd", "0"] + bits + ["0", "vbn", "vbp", "vmid", f"odn{code}", "vdd", "0"]))
    return out


def current_deck(header, netlist, codes, volts, nodeset=None, states=None):
    """The deck: the bias as above, and for each code an up copy and a down copy of cp, each output held
    by its own source; one operating point at each voltage, each echoed as TAG icp= vout= iup= idn=.
    NODESET, a file of .nodeset lines (the start run's state), is included when given; with STATES (a
    file name stem) each operating point's node voltages are written to STATES_0, STATES_1, ... (ASCII raw files) in the
    order of VOLTS."""
    lines = [f"* pump current deck: up and down held on, icp {', '.join(str(c) for c in codes)}, output at "
             f"{', '.join(f'{v:g}' for v in volts)} V",
             f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
             BIAS.format(iref=IREF, iref_ua=IREF * 1e6).rstrip()]
    for name, nodes in copies(codes):
        lines.append(f"{name} {' '.join(nodes)} cp")
    for code in codes:
        lines.append(f"vup{code} oup{code} 0 {volts[0]:.6f}")
        lines.append(f"vdn{code} odn{code} 0 {volts[0]:.6f}")
    if nodeset:
        lines.append(f'.include "{nodeset}"')
    lines += [".control"]
    if states:
        lines += ["set filetype=ascii", "let k = 0"]
    lines += [f"foreach v {' '.join(f'{v:.6f}' for v in volts)}"]
    for code in codes:
        lines += [f"  alter vup{code} dc = $v", f"  alter vdn{code} dc = $v"]
    lines.append("  op")
    if states:
        lines += [f"  write {states}_$&k", "  let k = k + 1"]
    # i(vX) is the current from the pump's output through the holding source: positive when the pump
    # sources (up), negative when it sinks (down)
    for code in codes:
        lines.append(f'  echo "{TAG} icp={code} vout=$v iup=$&i(vup{code}) idn=$&i(vdn{code})"')
    lines += ["end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(header, netlist, codes, volt, raw):
    """The start run: the same circuit (NETLIST: the pump with its wires shorted) powered up from 0 V
    (vdd, the reference and vmid ramped over RAMP, every node from 0: uic, so no operating point is
    solved) with the outputs held at VOLT; the state from START_END less 2 % on is written to RAW."""
    deck = current_deck(header, netlist, codes, [volt])
    deck = deck.replace("vdd vdd 0 {vdd}", f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})")
    deck = deck.replace(f"iref vbp 0 {IREF:.6e}", f"iref vbp 0 pwl(0 0 {RAMP:g} {IREF:.6e})")
    deck = deck.replace("vmid vmid 0 {vdd/2}", f"vmid vmid 0 pwl(0 0 {RAMP:g} {{vdd/2}})")
    head = deck[:deck.index(".control")]
    return head + (f".control\ntran {START_END / 200:g} {START_END:g} {START_END * 0.98:g} uic\n"
                   f"set filetype=ascii\nwrite {raw}\nquit\n.endc\n.end\n")


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(word):
    """A SPICE number with its scale suffix (1k, 2.5meg, 3.1e-15, 4u) as a float; else MeasureError."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise pm.MeasureError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)


def terminals(words):
    """The nodes of a device line's words (X or M): the positional words but the last, its model."""
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise pm.MeasureError(f"can't read the device line: {' '.join(words)}")
    return positional[:-1]


def short_wires(text, cell="cp"):
    """(netlist text with every resistor under WIRE_MAX_OHM shorted, {node: node it became} for CELL,
    CELL's ports).

    Inside each .subckt the nodes that such resistors join become one node (a port's name where the
    group holds a port, else the group's first name in sorted order); the resistors go, and so does a
    capacitor whose two ends become one node. Every node of CELL's .subckt is in the map. Used for the
    start run only: the operating point is solved on the netlist as given."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise pm.MeasureError("a continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    out, block, mapping, cell_ports, found = [], None, {}, [], False

    def flush(block):
        header, body = block
        ports = [w for w in header.split()[2:] if "=" not in w]
        parent = {}

        def find(n):
            parent.setdefault(n, n)
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n

        nodes = set(ports)
        for line in body:
            words = line.split()
            if not words or words[0].startswith(("*", ".")):
                continue
            head = words[0][0].upper()
            if head == "R":
                if len(words) < 4:
                    raise pm.MeasureError(f"can't read the resistor line: {line}")
                nodes.update(words[1:3])
                if spice_value(words[3]) < WIRE_MAX_OHM:
                    a, b = find(words[1]), find(words[2])
                    if a != b:
                        parent[max(a, b)] = min(a, b)
            elif head == "C":
                nodes.update(words[1:3])
            elif head in "XM":
                nodes.update(terminals(words))
        groups = {}
        for n in nodes:
            groups.setdefault(find(n), []).append(n)
        rep = {}
        for members in groups.values():
            named = sorted(m for m in members if m in ports)
            choice = named[0] if named else sorted(members)[0]
            for m in members:
                rep[m] = choice
        body_out = []
        for line in body:
            words = line.split()
            if not words or words[0].startswith(("*", ".")):
                body_out.append(line)
                continue
            head = words[0][0].upper()
            if head == "R" and spice_value(words[3]) < WIRE_MAX_OHM:
                continue
            if head in "RC":
                a, b = rep[words[1]], rep[words[2]]
                if head == "C" and a == b:
                    continue
                body_out.append(" ".join([words[0], a, b] + words[3:]))
            elif head in "XM":
                ends = set(terminals(words))
                body_out.append(" ".join([words[0]] + [rep[w] if w in ends else w for w in words[1:]]))
            else:
                body_out.append(line)
        return [header] + body_out, rep, ports

    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if block is not None:
                raise pm.MeasureError("a .subckt inside a .subckt")
            block = (line, [])
        elif key == ".ends":
            if block is None:
                raise pm.MeasureError(".ends without .subckt")
            body, rep, ports = flush(block)
            out += body + [line]
            if block[0].split()[1] == cell:
                mapping, cell_ports, found = rep, ports, True
            block = None
        elif block is not None:
            block[1].append(line)
        else:
            out.append(line)
    if block is not None:
        raise pm.MeasureError("a .subckt without .ends")
    if not found:
        raise pm.MeasureError(f"no .subckt {cell} in the pump's netlist")
    return "\n".join(out) + "\n", mapping, cell_ports


def final_state(raw):
    """{vector name (lower case): value} at the last point of an ngspice ASCII raw file's text."""
    lines = raw.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split("\t")[2].lower() for k in range(count)]
        values = [w for l in lines[lines.index("Values:") + 1:] for w in l.split()]
    except (StopIteration, ValueError, IndexError):
        raise pm.MeasureError("the start run's raw file is garbled") from None
    # each point: its index, then COUNT values
    if points < 1 or len(values) != points * (count + 1):
        raise pm.MeasureError(f"the start run's raw file holds {len(values)} words, not {points} x {count + 1}")
    last = values[-count:]
    try:
        state = {name: float(v) for name, v in zip(names, last)}
    except ValueError:
        raise pm.MeasureError("the start run's raw file holds a value that is not a number") from None
    if not all(math.isfinite(v) for v in state.values()):
        raise pm.MeasureError("the start run's final state is not finite")
    return state


def nodeset_lines(state, mapping, ports, instances):
    """.nodeset lines for every inner node of each pump copy in INSTANCES ([(name, outer nodes in PORTS'
    order)]) and for the deck's own nodes, from the start run's STATE: an inner node takes the value of
    the node it became in the start run (MAPPING), or of the outer node where that is a port (ground 0).
    A node whose value the state lacks raises MeasureError."""
    def value(name):
        if name == "0":
            return 0.0
        key = f"v({name.lower()})"
        if key not in state:
            raise pm.MeasureError(f"the start run's state has no {key}")
        return state[key]

    lines = [f".nodeset v({name[2:-1]})={v:.6g}" for name, v in sorted(state.items())
             if name.startswith("v(") and "." not in name and "#" not in name]
    for inst, outer in instances:
        if len(outer) != len(ports):
            raise pm.MeasureError(f"{inst} has {len(outer)} nodes for the pump's {len(ports)} ports")
        joined = dict(zip(ports, outer))
        for node in sorted(mapping):
            if node in joined or node == "0":
                continue
            rep = mapping[node]
            if rep in joined:
                v = value(joined[rep])
            else:
                v = 0.0 if rep == "0" else value(f"{inst}.{rep}")     # 0 is the global ground
            lines.append(f".nodeset v({inst}.{node})={v:.6g}")
    return lines


def check_log(out, what, log):
    """MeasureError on an ngspice error word or a convergence fallback in OUT."""
    low = out.lower()
    for word in ERROR_WORDS:
        if word in low:
            raise pm.MeasureError(f"ngspice reported '{word}' {what} (see {log})")
    for word in FALLBACK_WORDS:
        if word in low:
            raise pm.MeasureError(f"ngspice fell back to {word} {what} (see {log}): the operating point "
                                  "did not converge from the start run's state")


def run(rundir, name, deck, what):
    (rundir / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=rundir, capture_output=True, text=True)
    out = done.stdout + done.stderr
    log = rundir / (name + ".log")
    log.write_text(out)
    if done.returncode != 0:
        raise pm.MeasureError(f"ngspice failed {what} (see {log})")
    check_log(out, what, log)
    return out


def measure(header, netlist, rundir, codes, volts, name="pump_dc.sp"):
    """{(code, vout): (Iup, Idn)} in A (magnitudes) from the current deck's operating points in RUNDIR.

    First a start run: the deck powered up in a transient on the pump's netlist with its wires shorted
    (short_wires), whose final state sets a .nodeset on every node; then the operating points, on the
    netlist as given, which must converge from there by Newton alone. A failed run, an ngspice error
    word, a gmin or source stepping fallback (or ngspice's transient op) in an operating point, or a
    missing or garbled value raises MeasureError."""
    rundir = Path(rundir)
    stem = Path(name).stem
    reduced, mapping, ports = short_wires(Path(netlist).read_text())
    (rundir / f"{stem}_start_cells.spice").write_text(reduced)
    raw = f"{stem}_start.raw"
    (rundir / raw).unlink(missing_ok=True)
    run(rundir, f"{stem}_start.sp", start_deck(header, rundir / f"{stem}_start_cells.spice", codes, volts[0], raw),
        "on the pump's start run")
    if not (rundir / raw).is_file():
        raise pm.MeasureError(f"the start run wrote no {rundir / raw}")
    state = final_state((rundir / raw).read_text())
    nodeset = rundir / f"{stem}_nodeset.spice"
    nodeset.write_text("\n".join(nodeset_lines(state, mapping, ports, copies(codes))) + "\n")
    out = run(rundir, name, current_deck(header, netlist, codes, volts, nodeset, states=f"{stem}_op"),
              "on the pump current deck")
    return pm.dc_currents(out, codes, volts, TAG)


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def net_of(node):
    """The net a node of an extracted netlist belongs to: Magic names the nodes of a net with wire
    resistance NET__..., and the rest by the net's own name."""
    return node.split("__")[0]


def supply_sources(text, cell="cp"):
    """[(drain net, source node, supply)] for every transistor line of CELL's .subckt in the netlist TEXT
    with a source on vdd or vss (by net_of; a device with both ends on supplies, a dummy, counts with
    its drain net vdd or vss)."""
    out, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif key == ".ends":
            inside = False
        elif inside and key[0] in "xm":
            nodes = terminals(words)
            model = [w for w in words[1:] if "=" not in w][-1]
            if model not in MOS_MODELS or len(nodes) != 4:
                continue
            # an extraction writes drain and source in either order: the source is the end on a supply
            drain, source = nodes[0], nodes[2]
            if net_of(drain) in ("vdd", "vss") and net_of(source) not in ("vdd", "vss"):
                drain, source = source, drain
            if net_of(source) in ("vdd", "vss"):
                out.append((net_of(drain), source, net_of(source)))
    if not found:
        raise pm.MeasureError(f"no .subckt {cell} in the pump's netlist")
    return out


def rail_drops(rundir, netlist, codes, volts, name="pump_dc.sp"):
    """[(drop in V, supply, drain net, copy, vout)] from the operating points that measure() wrote: for
    every transistor whose source is on vdd or vss, how far its source sits from the pump's own supply
    pin (vss: above it, vdd: below it), in each copy and at each output voltage. Largest first."""
    stem = Path(name).stem
    sources = supply_sources(Path(netlist).read_text())
    drops = []
    for k, vout in enumerate(volts):
        path = Path(rundir) / f"{stem}_op_{k}"
        if not path.is_file():
            raise pm.MeasureError(f"no operating point written at {vout} V ({path})")
        state = final_state(path.read_text())
        vdd = state.get("v(vdd)")
        if vdd is None:
            raise pm.MeasureError(f"{path} holds no v(vdd)")
        for inst, _ in copies(codes):
            for drain, node, supply in sources:
                key = f"v({inst}.{node.lower()})" if node != supply else None
                if key is None:
                    v = 0.0 if supply == "vss" else vdd
                elif key in state:
                    v = state[key]
                else:
                    raise pm.MeasureError(f"{path} holds no {key}")
                drops.append((v if supply == "vss" else vdd - v, supply, drain, inst, vout))
    return sorted(drops, reverse=True)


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
        drops = rail_drops(rundir, netlist, codes, VOLTS)
    except pm.MeasureError as err:
        print(f"pump_dc bench: {err}", file=sys.stderr)
        return 1
    for code, vout, i_up, i_dn, signed in rows:
        print(f"# icp {code}, output {vout:.2f} V: up {i_up * 1e6:.3f} uA, down {i_dn * 1e6:.3f} uA, "
              f"up - down {signed:+.3f} % of their mean")
        print(f"mismatch_pct = {abs(signed):.4f}")
    # the supply drops at the transistors' sources (zero on a netlist without wire resistance), the
    # largest of each drain net on each supply
    for code in table_codes():
        for supply in ("vss", "vdd"):
            seen, parts = set(), []
            for drop, sup, drain, inst, vout in drops:
                if sup != supply or not inst.endswith(str(code)) or drain in seen:
                    continue
                seen.add(drain)
                parts.append(f"{drain} {drop * 1e3:.3f} mV ({inst[1:3]}, {vout:.2f} V)")
            print(f"# icp {code}, {supply} drop at the sources, by drain net: " + (", ".join(parts[:6]) or "none"))
    print(f"# a start run and one run of the operating points, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
