"""pfd: two-flop phase-frequency detector with a delayed reset and matched true/complement outputs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

# Reset delay: inverters after the AND (odd count, so that the flops see an active-low reset).
RESET_INVERTERS = 1
# Pass gate that stands in for one inverter delay in the complement path.
TG_WN, TG_WP = "1u", "1.68u"
FIRST, LAST = "inv_2", "inv_8"

TEXT = f"""
Two-flop PFD (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability, Section VII).
- XFU/XFD: kit sg13g2_dfrbp_1, D tied to vdd, clocked by ref and fb; Q high = up (dn) request.
- XAND: kit and2_1 of both Q, then {RESET_INVERTERS} kit inv_1 (XRD*) to RESET_B of both flops. The
  reset delay is AND + inverter chain + reset-to-Q: up and dn are both on for about 470 ps at the
  pump's inputs after the later edge (pump bench, typical, measured at vdd/2), long enough for the
  pump's switches and current sources to reach full current (no dead zone). That overlap multiplies
  any up/down current mismatch into static phase error (3.7% at icp = 3 gives about 17 ps): a
  shorter reset path (one nand2 in place of the and2 and inverter) is the next step.
- Outputs, the same for up and dn: true = Q -> {FIRST} -> {LAST}; complement = Q -> pass gate
  (nmos w={TG_WN} + pmos w={TG_WP}, l=0.13u, always on) -> {LAST}. The pass gate delays like the {FIRST}, so
  up/upb (dn/dnb) switch at the same instant: the pump uses upb (PMOS switch) and dn (NMOS switch),
  which must be aligned for a small static phase error.
- {LAST} at the outputs: each line carries the pump's switch gates and its kick-compensation cap
  (about 120 fF with the wire), with edges of about 50 ps.
- Wire loads of 3 fF (kit parasitic model) on the four outputs, the lines to the pump.
"""

c = Cell("pfd", [("ref", "in"), ("fb", "in"), ("up", "out"), ("upb", "out"), ("dn", "out"),
                 ("dnb", "out"), ("vdd", "inout"), ("vss", "inout")], TEXT)
c.stdcell("dfrbp_1", "XFU", {"CLK": "ref", "D": "vdd", "RESET_B": "rstb", "Q": "qu", "Q_N": "qun"})
c.stdcell("dfrbp_1", "XFD", {"CLK": "fb", "D": "vdd", "RESET_B": "rstb", "Q": "qd", "Q_N": "qdn"})
c.stdcell("and2_1", "XAND", {"A": "qu", "B": "qd", "X": "rst0"})
prev = "rst0"
for k in range(RESET_INVERTERS):
    nxt = "rstb" if k == RESET_INVERTERS - 1 else f"rst{k + 1}"
    c.stdcell("inv_1", f"XRD{k}", {"A": prev, "Y": nxt})
    prev = nxt
for q, t, b in (("qu", "up", "upb"), ("qd", "dn", "dnb")):
    c.stdcell(FIRST, f"XI1{t}", {"A": q, "Y": f"{t}_a"})
    c.stdcell(LAST, f"XI2{t}", {"A": f"{t}_a", "Y": t})
    c.nmos(f"MTN{t}", f"{t}_g", "vdd", q, "vss", w=TG_WN, l="0.13u")
    c.pmos(f"MTP{t}", f"{t}_g", "vss", q, "vdd", w=TG_WP, l="0.13u")
    c.stdcell(LAST, f"XI3{t}", {"A": f"{t}_g", "Y": b})
for net in ("up", "upb", "dn", "dnb"):
    c.wire_load(f"CW{net}", net, "vss", "3f")
c.write(Path(__file__).resolve().parents[1])
