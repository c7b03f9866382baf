"""Draw an xschem leaf schematic from a list of devices with labelled pins.

Each device of a leaf cell is placed on a grid and every one of its pins carries a net label
(lab_pin), which is how xschem joins nets by name; the cell's ports are ipin/opin/iopin symbols in
the order that blocks.md gives, so the netlisted .subckt has that port order. The cell's text
block (topology and the reason for each size) is drawn on the sheet and so travels with it.

The description of each cell lives in xschem/draw/CELL.py; `make sch` runs them and writes
xschem/CELL.sch, which is committed. Each .sch says in its first text block that this script
wrote it.
"""
import os
import re
from pathlib import Path

PDK_XSCHEM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"
DEVICES = Path("/usr/local/share/xschem/xschem_library/devices")

_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.M)


def _symbol_file(symbol):
    for base in (PDK_XSCHEM, DEVICES, DEVICES.parent):
        path = base / symbol
        if path.exists():
            return path
    raise FileNotFoundError(f"no xschem symbol {symbol}")


def symbol_pins(symbol):
    """Pin name -> (x, y) centre, read from the symbol's B 5 boxes."""
    pins = {}
    for x1, y1, x2, y2, attrs in _PIN.findall(_symbol_file(symbol).read_text()):
        name = re.search(r"name=(\S+)", attrs)[1]
        pins[name] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    if not pins:
        raise ValueError(f"symbol {symbol} has no pins")
    return pins


def _fmt(value):
    text = str(value)
    return '"' + text + '"' if " " in text else text


class Cell:
    """One leaf schematic: ports in order, devices with labelled pins, and its design text."""

    def __init__(self, name, ports, text):
        self.name, self.ports, self.text = name, ports, text.strip("\n")
        self.items = []

    def add(self, symbol, name, pins, **params):
        """Place SYMBOL as instance NAME with PINS = {pin: net} and the given attributes."""
        known = symbol_pins(symbol)
        missing = set(known) - set(pins)
        extra = set(pins) - set(known)
        if missing or extra:
            raise ValueError(f"{self.name}.{name}: pins missing {sorted(missing)}, unknown {sorted(extra)}")
        self.items.append((symbol, name, pins, params))
        return self

    def nmos(self, name, d, g, s, b, w, l, ng=1, m=1, **extra):
        return self.add("sg13g2_pr/sg13_lv_nmos.sym", name, {"D": d, "G": g, "S": s, "B": b},
                        w=w, l=l, ng=ng, m=m, model="sg13_lv_nmos", spiceprefix="X", **extra)

    def pmos(self, name, d, g, s, b, w, l, ng=1, m=1, **extra):
        return self.add("sg13g2_pr/sg13_lv_pmos.sym", name, {"D": d, "G": g, "S": s, "B": b},
                        w=w, l=l, ng=ng, m=m, model="sg13_lv_pmos", spiceprefix="X", **extra)

    def cmim(self, name, top, bot, w, l, m=1):
        return self.add("sg13g2_pr/cap_cmim.sym", name, {"c0": top, "c1": bot},
                        model="cap_cmim", w=w, l=l, m=m, spiceprefix="X")

    def rppd(self, name, p, n, w, l, m=1, b=0, body="vss"):
        return self.add("sg13g2_pr/rppd.sym", name, {"P": p, "M": n},
                        w=w, l=l, model="rppd", body=body, spiceprefix="X", b=b, m=m)

    def wire_load(self, name, net, ref, c):
        """An estimated wire load: one capacitor of the kit's parasitic corner parameter."""
        return self.add("devices/capa.sym", name, {"p": net, "m": ref}, value="\\{" + f"{c}*cap_cpara" + "\\}", m=1)

    def stdcell(self, cell, name, pins, vdd="vdd", vss="vss"):
        """A kit standard cell (sg13g2_CELL); its supplies are attributes of the symbol, not pins."""
        return self.add(f"sg13g2_stdcells/sg13g2_{cell}.sym", name, pins, VDD=vdd, VSS=vss)

    def render(self):
        out = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        header = f"{self.name}: drawn by tools/schgen.py from xschem/draw/{self.name}.py (a generated file; edit that one)\n\n{self.text}"
        header = header.replace("{", "(").replace("}", ")")
        out.append(f"T {{{header}}} -800 -1200 0 0 0.3 0.3 {{}}")
        y = -800
        for port, direction in self.ports:
            symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
            out.append(f"C {{{symbol}}} -800 {y} 0 0 {{name=p_{re.sub(r'[^A-Za-z0-9]', '_', port)} lab={port}}}")
            y += 40
        for index, (symbol, name, pins, params) in enumerate(self.items):
            x, y = -400 + (index % 8) * 240, -800 + (index // 8) * 200
            attrs = " ".join([f"name={name}"] + [f"{key}={_fmt(value)}" for key, value in params.items()])
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
            known = symbol_pins(symbol)
            for n, (pin, net) in enumerate(pins.items()):
                px, py = known[pin]
                out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l_{name}_{n} sig_type=std_logic lab={net}}}")
        return "\n".join(out) + "\n"

    def write(self, folder="xschem"):
        path = Path(folder) / f"{self.name}.sch"
        path.write_text(self.render())
        return path
