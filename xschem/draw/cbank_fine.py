"""cbank_fine: 4-bit binary-weighted switched cap_cmim fine bank of the VCO tank."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

BITS = 4
CM = "1.4u"          # unit cap_cmim side: about 3 fF
TEXT = f"""4-bit binary-weighted switched-capacitor fine bank (ports outp outn fine[3]..fine[0] vdd vss).
Code: higher fine code = higher frequency. fine[k]=1 switches 2^k units OFF; the middle code 8 leaves
7 units on. Same unit as the coarse bank, scaled down (bit k holds m=2^k copies):
  CA/CB: cap_cmim {CM} x {CM} (about 3 fF) from outp to xk and from outn to yk.
  MS: sg13_lv_nmos w=1u l=0.13u, differential switch between xk and yk, gate onk (Q of the unit about 25).
  MDx/MDy: sg13_lv_nmos w=0.15u l=0.13u to vss and MUx/MUy: sg13_lv_pmos w=0.15u l=2u to vdd, gate onk:
    plates at 0 V when on, at vdd when off (reverse-biased switch junctions).
  MIN/MIP: inverter (nmos 0.5u/0.13u, pmos 1u/0.13u) from fine[k] to onk.
Sizing: one unit changes the tank by about 2.5 fF per side, 0.03 to 0.06% of frequency near
3.6 GHz over the corners (under the 0.1% limit with margin); 15 units span about 0.6%, more than
a coarse step, for the drift tracker."""

ports = [("outp", "inout"), ("outn", "inout")] + [(f"fine[{k}]", "in") for k in range(BITS - 1, -1, -1)] + [("vdd", "inout"), ("vss", "inout")]
c = Cell("cbank_fine", ports, TEXT)
for k in range(BITS):
    m, x, y, on = 2 ** k, f"x{k}", f"y{k}", f"on{k}"
    c.nmos(f"MIN{k}", on, f"fine[{k}]", "vss", "vss", w="0.5u", l="0.13u")
    c.pmos(f"MIP{k}", on, f"fine[{k}]", "vdd", "vdd", w="1u", l="0.13u")
    c.cmim(f"CA{k}", "outp", x, w=CM, l=CM, m=m)
    c.cmim(f"CB{k}", "outn", y, w=CM, l=CM, m=m)
    c.nmos(f"MS{k}", x, on, y, "vss", w="1u", l="0.13u", m=m)
    c.nmos(f"MDX{k}", x, on, "vss", "vss", w="0.15u", l="0.13u", m=m)
    c.nmos(f"MDY{k}", y, on, "vss", "vss", w="0.15u", l="0.13u", m=m)
    c.pmos(f"MUX{k}", x, on, "vdd", "vdd", w="0.15u", l="2u", m=m)
    c.pmos(f"MUY{k}", y, on, "vdd", "vdd", w="0.15u", l="2u", m=m)
c.write(Path(__file__).resolve().parents[1])
