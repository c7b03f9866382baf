"""vtmon: clocked window comparator on vtune (two StrongARM latches with SR latches)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

IN_N = dict(w="2u", l="0.5u")   # nmos input pair (hi comparator, inputs near 0.85 V)
IN_P = dict(w="4u", l="0.5u")   # pmos input pair (lo comparator, inputs near 0.35 V)

TEXT = f"""
Clocked window comparator for the drift tracker, clk at 150 MHz, evaluation while clk is high.
hi = vtune > vthi: StrongARM latch with an nmos input pair (MH1 vtune, MH2 vthi, {IN_N['w']}/{IN_N['l']}; inputs
near 0.85 V), tail MHT (gate clk), cross-coupled MH3-MH6, precharge pmos MHP* (gate clk) on the outputs and
the pair's drains. Outputs ha/hb precharge high; the falling one sets a kit nand2 SR latch (XHS/XHR):
ha falls when vtune > vthi, so the latch holds hi = 1 until hb falls. Kit buf_2 drives hi.
lo = vtune < vtlo: the complementary StrongARM with a pmos input pair (ML1 vtune, ML2 vtlo,
{IN_P['w']}/{IN_P['l']}; inputs near 0.35 V, too low for an nmos pair), tail MLT (gate clkb from a kit
inverter), nmos precharge to vss. Outputs la/lb precharge low; la rises when vtune < vtlo and sets a
kit nor2 SR latch (XLS/XLR): lo = 1 until lb rises. Kit buf_2 drives lo.
vtune sees only the gates of MH1 and ML1 (small, l=0.5u for offset): the kickback is the charge of
their gate-drain overlap as the internal nodes swing, a few tenths of fC per edge, returned at the next
edge (no net charge per cycle; see the vtmon run for the measured figure).
"""

c = Cell("vtmon", [("vtune", "in"), ("vthi", "in"), ("vtlo", "in"), ("clk", "in"), ("hi", "out"),
                   ("lo", "out"), ("vdd", "inout"), ("vss", "inout")], TEXT)
c.stdcell("inv_1", "XCKB", {"A": "clk", "Y": "clkb"})
# hi: nmos-input StrongARM
c.nmos("MHT", "ht", "clk", "vss", "vss", w="2u", l="0.13u")
c.nmos("MH1", "hx1", "vtune", "ht", "vss", **IN_N)
c.nmos("MH2", "hx2", "vthi", "ht", "vss", **IN_N)
c.nmos("MH3", "ha", "hb", "hx1", "vss", w="1u", l="0.13u")
c.nmos("MH4", "hb", "ha", "hx2", "vss", w="1u", l="0.13u")
c.pmos("MH5", "ha", "hb", "vdd", "vdd", w="1u", l="0.13u")
c.pmos("MH6", "hb", "ha", "vdd", "vdd", w="1u", l="0.13u")
for k, n in enumerate(("ha", "hb", "hx1", "hx2")):
    c.pmos(f"MHP{k}", n, "clk", "vdd", "vdd", w="0.5u", l="0.13u")
c.stdcell("nand2_1", "XHS", {"A": "ha", "B": "hqb", "Y": "hq"})
c.stdcell("nand2_1", "XHR", {"A": "hb", "B": "hq", "Y": "hqb"})
c.stdcell("buf_2", "XHO", {"A": "hq", "X": "hi"})
# lo: pmos-input StrongARM
c.pmos("MLT", "lt", "clkb", "vdd", "vdd", w="4u", l="0.13u")
c.pmos("ML1", "ly1", "vtune", "lt", "vdd", **IN_P)
c.pmos("ML2", "ly2", "vtlo", "lt", "vdd", **IN_P)
c.pmos("ML3", "la", "lb", "ly1", "vdd", w="2u", l="0.13u")
c.pmos("ML4", "lb", "la", "ly2", "vdd", w="2u", l="0.13u")
c.nmos("ML5", "la", "lb", "vss", "vss", w="0.5u", l="0.13u")
c.nmos("ML6", "lb", "la", "vss", "vss", w="0.5u", l="0.13u")
for k, n in enumerate(("la", "lb", "ly1", "ly2")):
    c.nmos(f"MLP{k}", n, "clkb", "vss", "vss", w="0.5u", l="0.13u")
c.stdcell("nor2_1", "XLS", {"A": "la", "B": "lq", "Y": "lqb"})
c.stdcell("nor2_1", "XLR", {"A": "lb", "B": "lqb", "Y": "lq"})
c.stdcell("buf_2", "XLO", {"A": "lq", "X": "lo"})
c.write(Path(__file__).resolve().parents[1])
