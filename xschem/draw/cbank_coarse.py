"""cbank_coarse: 5-bit binary-weighted switched cap_cmim coarse bank of the VCO tank."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

BITS = 5
CM = "3.94u"         # unit cap_cmim side: about 24 fF
CFIX = "24.7u"       # fixed differential cap_cmim side: about 0.92 pF
SW_W, SW_NG = "5.3u", 3
TEXT = f"""5-bit binary-weighted switched-capacitor coarse bank (ports outp outn band[4]..band[0] vdd vss).
Code: higher band code = higher frequency. band[k]=1 switches 2^k units OFF, so code 0 (all units on)
is the lowest band and code 31 (all off) the highest.
Unit (bit k holds m=2^k copies of every device, so the weights are exact multiples):
  CA/CB: cap_cmim {CM} x {CM} (about 24 fF) from outp to node xk and from outn to node yk.
  MS: sg13_lv_nmos w={SW_W} l=0.13u ng={SW_NG}, the differential switch between xk and yk; its gate is onk.
    On-resistance about 190 ohm (95 ohm per side) keeps the unit's Q near 25 at 3.6 GHz; its off-state
    drain capacitance (about 5 fF) in series with the cap leaves about 19 fF per side of on/off change.
  MDx/MDy: sg13_lv_nmos w=0.3u l=0.13u from xk, yk to vss, gate onk: hold the plates at 0 V when on.
  MUx/MUy: sg13_lv_pmos w=0.15u l=0.4u from xk, yk to vdd, gate onk: when off they hold the plates at vdd,
    so the switch junctions are reverse biased (least off capacitance) and the switch stays off while
    the plates swing. About 50 kohm each: with the plate's 29 fF the plate settles to vdd in about
    1.6 ns after a unit turns off (the frequency settles with it), while the 62 pull-ups of an
    all-off bank cost about 5% of the tank's Q; weaker pull-ups save Q but slow band changes.
  MIN/MIP: inverter (nmos 0.5u/0.13u, pmos 1u/0.13u) from band[k] to onk.
Sizing: the LSB changes the tank by about 19 fF per side, 0.46% of frequency in the highest band
at the typical corner, where a step is largest (a step is dC/2C and C is least there), so every
step stays under 0.5% at every corner; 31 steps span about 12.5% of frequency at the middle vtune. A wider span at this step limit would need more than 32 codes.
Fixed section CF: cap_cmim {CFIX} x {CFIX} (about 0.92 pF) between outp and outn, the tank capacitance
that the 0.5% step limit asks for besides the devices' own (the unit must stay under 1% of the
least tank capacitance), and which sets the band centre with the 1.5 nH coil."""

ports = [("outp", "inout"), ("outn", "inout")] + [(f"band[{k}]", "in") for k in range(BITS - 1, -1, -1)] + [("vdd", "inout"), ("vss", "inout")]
c = Cell("cbank_coarse", ports, TEXT)
for k in range(BITS):
    m, x, y, on = 2 ** k, f"x{k}", f"y{k}", f"on{k}"
    c.nmos(f"MIN{k}", on, f"band[{k}]", "vss", "vss", w="0.5u", l="0.13u")
    c.pmos(f"MIP{k}", on, f"band[{k}]", "vdd", "vdd", w="1u", l="0.13u")
    c.cmim(f"CA{k}", "outp", x, w=CM, l=CM, m=m)
    c.cmim(f"CB{k}", "outn", y, w=CM, l=CM, m=m)
    c.nmos(f"MS{k}", x, on, y, "vss", w=SW_W, l="0.13u", ng=SW_NG, m=m)
    c.nmos(f"MDX{k}", x, on, "vss", "vss", w="0.3u", l="0.13u", m=m)
    c.nmos(f"MDY{k}", y, on, "vss", "vss", w="0.3u", l="0.13u", m=m)
    c.pmos(f"MUX{k}", x, on, "vdd", "vdd", w="0.15u", l="0.4u", m=m)
    c.pmos(f"MUY{k}", y, on, "vdd", "vdd", w="0.15u", l="0.4u", m=m)
c.cmim("CF", "outp", "outn", w=CFIX, l=CFIX)
c.write(Path(__file__).resolve().parents[1])
