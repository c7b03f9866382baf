"""buf: CML-to-CMOS converter and output driver (ports inp inn clk clkb vdd vss)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

TEXT = """
CML-to-CMOS converter and clock driver between the LC VCO's outputs (a sine of 0.4-0.6 V a side around
a common mode near vdd, 3.3-3.95 GHz) and the ADC's clock pin and the divider.

Topology (two equal paths; inn -> clk, inp -> clkb, so clk is high while inp > inn):
- cc: cap_cmim 10 x 10 um (about 150 fF) couples each side into the gate of stage 1 and blocks the VCO's
  common mode. Against stage 1's gate (about 12 fF) it passes about 90% of the swing.
- stage 1 (n 3 um / p 6 um) is self-biased by rf, rppd 0.5 x 40 um (about 20 kohm) from its output to its
  input: the gate then sits at the inverter's own switching point, so the sine is sliced at its mean and the
  duty starts near 50% at every corner without any bias circuit. rf times the coupling and gate capacitance
  (about 3 ns) settles the bias within tens of ns and leaves the high-pass corner below 0.1 GHz for large
  signals; the small-signal input resistance rf/(1+A) of about 2 kohm still puts the corner near 1 GHz,
  far under 3.3 GHz. Its square-wave feedback through rf is about 4% of the input.
- stage 2 (n 6 / p 12 um), with weak cross-coupled inverters (n 1.5 / p 3 um, both directions) between the
  two paths' stage-2 outputs: they pull the two paths to be complementary, which evens out the duty error
  that equal rise/fall skew gives both paths.
- stage 3 (n 16 / p 32 um, four fingers) drives each output: the ADC clock pin (about 50 fF) and on
  clk also the divider's first 2/3 cell and retiming flop (about 33 um of gate, 45 fF) and their wire,
  with edges of about 40 ps at the slow corner (a first sizing at 10/20 um, driven by a 4/8 um stage 2,
  gave near-sine 100-ps edges at 3.9 GHz there, too slow for the TSPC cells). Taper about 3 per stage.
P/N width ratio 2 in every stage, so each stage's switching point follows stage 1's; L = 0.13 um for speed.
"""

c = Cell("buf", [("inp", "in"), ("inn", "in"), ("clk", "out"), ("clkb", "out"), ("vdd", "inout"), ("vss", "inout")], TEXT)
L = "0.13u"


def inv(c, name, a, y, wn, wp, ng=1):
    c.pmos(f"MP{name}", y, a, "vdd", "vdd", wp, L, ng=ng)
    c.nmos(f"MN{name}", y, a, "vss", "vss", wn, L, ng=ng)


for side, src, out in (("p", "inp", "clkb"), ("n", "inn", "clk")):
    g1, o1, o2 = f"g1{side}", f"o1{side}", f"o2{side}"
    c.cmim(f"Cc{side}", src, g1, "10u", "10u")
    inv(c, f"1{side}", g1, o1, "3u", "6u")
    c.rppd(f"Rf{side}", o1, g1, "0.5u", "40u", body="vss")
    inv(c, f"2{side}", o1, o2, "6u", "12u", ng=2)
    inv(c, f"3{side}", o2, out, "16u", "32u", ng=4)
# weak cross-coupling of the two stage-2 outputs
inv(c, "xp", "o2p", "o2n", "1.5u", "3u")
inv(c, "xn", "o2n", "o2p", "1.5u", "3u")

if __name__ == "__main__":
    print(c.write(Path(__file__).resolve().parents[1]))
