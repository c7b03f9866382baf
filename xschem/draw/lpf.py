"""lpf: third-order passive loop filter of rppd and cap_cmim (values are placeholders set by the loop design)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

# Filter values (change here; the schematic is drawn from them).
C1 = 21.5e-12   # in -> vss
C2 = 323e-12    # in -> R1 -> C2 -> vss (the zero)
R1 = 2.16e3
R3 = 2.16e3     # in -> vtune (the extra pole with C3)
C3 = 6.7e-12    # vtune -> vss
VTUNE_WIRE = "20f"

CAP_UNIT = 0.603e-12   # cap_cmim 20u x 20u, from the kit model at typical
RSH, RHEAD, RW = 260.0, 70.0, 1.0   # rppd: sheet ohm/sq, two heads (ohm um), width um


def cap_units(value):
    return max(1, round(value / CAP_UNIT))


def rppd_length(value):
    """Body length in um of a 1 um wide rppd for VALUE ohm (heads taken off)."""
    return round((value - RHEAD / RW) / RSH * (RW + 0.006), 2)


TEXT = f"""
Third-order passive loop filter (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section VI: the series RC with its parallel capacitor, plus one more pole).
  in  --C1-- vss                    C1 = {C1*1e12:g} pF  ({cap_units(C1)} x cap_cmim 20u x 20u)
  in  --R1-- z --C2-- vss           R1 = {R1/1e3:g} kohm (rppd w=1u l={rppd_length(R1)}u), C2 = {C2*1e12:g} pF ({cap_units(C2)} units): the zero
  in  --R3-- vtune --C3-- vss       R3 = {R3/1e3:g} kohm (rppd w=1u l={rppd_length(R3)}u), C3 = {C3*1e12:g} pF ({cap_units(C3)} units): the extra pole
The values are placeholders until the loop design sets them from the measured VCO gain and pump
current: edit the constants at the top of xschem/draw/lpf.py. rppd bodies tie to vss.
vtune carries a wire load of {VTUNE_WIRE} (kit parasitic model): the line to the varactors and the monitor.
"""

c = Cell("lpf", [("in", "inout"), ("vtune", "out"), ("vss", "inout")], TEXT)
c.cmim("C1", "in", "vss", w="20u", l="20u", m=cap_units(C1))
c.rppd("R1", "in", "z", w="1u", l=f"{rppd_length(R1)}u")
c.cmim("C2", "z", "vss", w="20u", l="20u", m=cap_units(C2))
c.rppd("R3", "in", "vtune", w="1u", l=f"{rppd_length(R3)}u")
c.cmim("C3", "vtune", "vss", w="20u", l="20u", m=cap_units(C3))
c.wire_load("CWVT", "vtune", "vss", VTUNE_WIRE)
c.write(Path(__file__).resolve().parents[1])
