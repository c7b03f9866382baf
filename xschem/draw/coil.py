"""coil: the centre-tapped spiral of the VCO tank as a pi model (the only ideal L, R and C of the IP)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

# Half-coil inductance; the differential inductance is twice this (coupling of the halves is folded in).
L_HALF = "0.75n"
TEXT = """Centre-tapped spiral, differential inductance 1.5 nH, as a pi model.
Topology: a - L1 (0.75 nH) - R1 - ct - R2 - L2 (0.75 nH) - b. ct goes to vdd in the vco level.
Series R of each half = 2*pi*3.6 GHz*0.75 nH/coil_q, so the coil's Q at 3.6 GHz is the corner
parameter coil_q (11 typical, 10 slow, 12 fast) with R about 1.54 ohm per half at Q 11.
Oxide capacitance 30 fF from a and from b to an inner node, and a 250 ohm substrate resistance
from each inner node to sub (vss): a coil of about 250 um outer size over a lightly doped substrate.
Why 1.5 nH (the top of the 0.5-1.5 nH range): the 0.5% coarse step sets the bank's unit against
the least tank capacitance, so a larger coil needs less fixed capacitance for the same span, and
its parallel resistance (about 370 ohm differential at Q 11) gives about 0.7 V differential peak
swing from a 4 mA tail."""

c = Cell("coil", [("a", "inout"), ("b", "inout"), ("ct", "inout"), ("sub", "inout")], TEXT)
RS = "\\{2*3.14159265*3.6e9*0.75e-9/coil_q\\}"
c.add("devices/ind.sym", "L1", {"p": "a", "m": "ma"}, value=L_HALF, m=1)
c.add("devices/res.sym", "R1", {"P": "ma", "M": "ct"}, value=RS, m=1)
c.add("devices/res.sym", "R2", {"P": "ct", "M": "mb"}, value=RS, m=1)
c.add("devices/ind.sym", "L2", {"p": "mb", "m": "b"}, value=L_HALF, m=1)
c.add("devices/capa.sym", "C1", {"p": "a", "m": "oxa"}, value="30f", m=1)
c.add("devices/res.sym", "R3", {"P": "oxa", "M": "sub"}, value="250", m=1)
c.add("devices/capa.sym", "C2", {"p": "b", "m": "oxb"}, value="30f", m=1)
c.add("devices/res.sym", "R4", {"P": "oxb", "M": "sub"}, value="250", m=1)
c.write(Path(__file__).resolve().parents[1])
