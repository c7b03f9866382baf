"""tspc23: TSPC divide-by-2/3 cell of the modular divider (ports fin modin p fout modout vdd vss)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

TEXT = """
Divide-by-2/3 cell in the style of C. S. Vaucher et al., "A family of low-power truly modular
programmable dividers in standard 0.35-um CMOS technology", IEEE JSSC, July 2000: a 2/3 prescaler
state machine and an end-of-cycle gate, here as two true-single-phase-clock (TSPC) flip-flops
clocked on the rising edge of fin.

State A, B (both flops capture on fin rising):  A+ = NOT(A OR B) = An AND Bn;  B+ = A AND p AND modin.
With B+ = 0 the cell toggles A (divide by 2); when modin and p are high while A = 1, the next state is
B = 1, which holds A low for one more fin cycle (divide by 3, once per output cycle of the chain).
fout = NOT A (rises at the fin edge where A falls, so the next cell's state changes right after this
cell has sampled modin). modout = A AND modin: one fin period wide, once per chain cycle; it changes only
just after this cell's fin edges, which are the sampling edges of the previous cell, so that cell has a
whole output period (two or three of its input periods) of set-up time.

Each flop is the 9-transistor TSPC flop with the next-state gate merged into its first stage:
stage 1 (clocked PMOS on top, static gate below: NAND2(An,Bn) for A, NAND3(A,modin,p) for B) is
transparent while fin is low; stage 2 (precharged high while fin is low) and stage 3 (fin-gated NMOS)
deliver the complement of the captured value: An and Bn. inv1 makes A; finv makes fout; a NAND2 and an
inverter make modout.

Sizes (L = 0.13 um everywhere for speed; the cell is the same at every position of the chain and is
sized for cell 0, clocked by the VCO at 3.9 GHz and more at the slow corner's 1.14 V and 105 C, where
the clock-to-A path, fin -> stage 2 -> stage 3 -> inv1 -> stage 1 of flop B, must settle within one
input period; a first sizing at half these widths took about one whole period there and failed):
- stage-1 PMOS 3 um (two in series: clock and data), NMOS stacks 2 um (NAND2) / 2.5 um (NAND3);
- stage 2: NMOS 3 um (two in series) for a fast discharge while fin is high, precharge PMOS 2 um;
- stage 3: PMOS 4 um and NMOS 3 um (two in series) drive An/Bn onto about 11 um of gate;
- inv1 (A) 2/4 um drives about 20 um of gate (finv, flop B's stage 1, the modout NAND); finv (fout)
  4/8 um drives the next cell's clock (about 22 um of gate) plus its wire; modout NAND2 1.2/1 um and
  inverter 1/2 um drive the previous cell's modin (about 5 um of gate) plus its wire.
Clock load on fin: about 22 um of gate (four clocked devices per flop).
"""

c = Cell("tspc23", [("fin", "in"), ("modin", "in"), ("p", "in"), ("fout", "out"), ("modout", "out"),
                    ("vdd", "inout"), ("vss", "inout")], TEXT)
L = "0.13u"


def tspc(c, tag, clk, pull_up, pull_down, out, wn_s1):
    """One TSPC flop: stage-1 gate (parallel PMOS under a clocked PMOS, series NMOS) -> x, y, out."""
    x, y, top = f"x{tag}", f"y{tag}", f"t{tag}"
    c.pmos(f"MP{tag}c", top, clk, "vdd", "vdd", "3u", L)
    for n, g in enumerate(pull_up):
        c.pmos(f"MP{tag}{n}", x, g, top, "vdd", "3u", L)
    node = x
    for n, g in enumerate(pull_down):
        nxt = "vss" if n == len(pull_down) - 1 else f"s{tag}{n}"
        c.nmos(f"MN{tag}{n}", node, g, nxt, "vss", wn_s1, L)
        node = nxt
    # stage 2: precharge while clk low, evaluate while clk high
    c.pmos(f"MP{tag}y", y, clk, "vdd", "vdd", "2u", L)
    c.nmos(f"MN{tag}y", y, x, f"u{tag}", "vss", "3u", L)
    c.nmos(f"MN{tag}yc", f"u{tag}", clk, "vss", "vss", "3u", L)
    # stage 3: out = not y while clk high, holds while clk low
    c.pmos(f"MP{tag}q", out, y, "vdd", "vdd", "4u", L)
    c.nmos(f"MN{tag}qc", out, clk, f"v{tag}", "vss", "3u", L)
    c.nmos(f"MN{tag}q", f"v{tag}", y, "vss", "vss", "3u", L)


# flop A: A+ = An AND Bn; x = NAND(An, Bn); output node is An
tspc(c, "a", "fin", ["an", "bn"], ["an", "bn"], "an", "2u")
# flop B: B+ = A AND modin AND p; A (latest) on top of the NMOS stack; output node is Bn
tspc(c, "b", "fin", ["a", "modin", "p"], ["a", "modin", "p"], "bn", "2.5u")
# A = not An
c.pmos("MPi1", "a", "an", "vdd", "vdd", "4u", L)
c.nmos("MNi1", "a", "an", "vss", "vss", "2u", L)
# fout = not A
c.pmos("MPfo", "fout", "a", "vdd", "vdd", "8u", L)
c.nmos("MNfo", "fout", "a", "vss", "vss", "4u", L)
# modout = A AND modin
c.pmos("MPm1", "mb", "a", "vdd", "vdd", "1u", L)
c.pmos("MPm2", "mb", "modin", "vdd", "vdd", "1u", L)
c.nmos("MNm1", "mb", "a", "sm", "vss", "1.2u", L)
c.nmos("MNm2", "sm", "modin", "vss", "vss", "1.2u", L)
c.pmos("MPmo", "modout", "mb", "vdd", "vdd", "2u", L)
c.nmos("MNmo", "modout", "mb", "vss", "vss", "1u", L)

if __name__ == "__main__":
    print(c.write(Path(__file__).resolve().parents[1]))
