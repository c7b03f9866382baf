"""vco_core: NMOS cross-coupled pair of the LC VCO and its NMOS tail source."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

TAIL_M = 40  # copies of the 100 uA bias unit: 4 mA tail
TEXT = f"""NMOS cross-coupled pair with an NMOS tail source (ports outp outn vbtail vdd vss).
M1/M2: sg13_lv_nmos w=60u l=0.13u ng=30 (2 um fingers), drain on one tank side, gate on the other,
sources on the common node tail. At 2 mA each they give gm about 16.7 mS (gm/Id about 8.4 /V),
a small-signal loop gain of about 2.2 against the tank's differential parallel resistance (about
270 ohm at coil Q 11 with banks and varactor); at 24 um the loop gain was only 1.5 (too slow a
start). Minimum length for the most gm per capacitance; the pair's gate capacitance (about
150 fF per side) stands in for part of the tank's fixed capacitance.
MT: the tail, {TAIL_M} parallel copies (m={TAIL_M}) of the bias unit sg13_lv_nmos w=5u l=0.5u that the bias
cell runs as a diode at 100 uA on vbtail, so the tail current is {TAIL_M} x 100 uA = {TAIL_M/10:g} mA. l=0.5u for
output resistance and less flicker noise; its drain (tail, about 0.6 V) keeps it saturated.
The tank sits at vdd through the coil's centre tap, so each output swings about vdd: the pair's
drains reach vdd plus the single-ended amplitude and its drain-gate voltage reaches twice that
amplitude. The 4 mA tail keeps the single-ended amplitude near 0.35 to 0.45 V (0.72 to 0.92 V
differential peak over the bands at typical), so drain-source stays under about 1.2 V and
gate-drain under about 0.9 V: as close to the 1.2 V devices' rating as an NMOS-only core with its
tank at vdd allows.
Wire load: 2 fF on tail (the pair's common source strap)."""

c = Cell("vco_core", [("outp", "inout"), ("outn", "inout"), ("vbtail", "in"), ("vdd", "inout"), ("vss", "inout")], TEXT)
c.nmos("M1", "outp", "outn", "tail", "vss", w="60u", l="0.13u", ng=30)
c.nmos("M2", "outn", "outp", "tail", "vss", w="60u", l="0.13u", ng=30)
c.nmos("MT", "tail", "vbtail", "vss", "vss", w="5u", l="0.5u", ng=1, m=TAIL_M)
c.wire_load("CW1", "tail", "vss", "2f")
c.write(Path(__file__).resolve().parents[1])
