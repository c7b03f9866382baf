"""lpf: third-order passive loop filter of rppd and cap_cmim, its values from model/loop_design.py."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

# Filter values: `python3 model/loop_design.py 102e-6 110e6 24.3 6 10` (pump current and VCO gain
# measured at the typical corner; zero a factor 6 below the crossover, R3-C3 pole a factor 10 above).
C1 = 2.116e-12  # in -> vss
C2 = 74.06e-12  # in -> R1 -> C2 -> vss (the zero)
R1 = 13.43e3
R3 = 13.43e3    # in -> vtune (the extra pole with C3)
C3 = 1.234e-12  # on vtune in all: the cmim below plus the varactors' and wires' load
VTUNE_LOAD = 0.26e-12   # two varactor gates (about 0.11 pF each) and 35 fF of wire on vtune
VTUNE_WIRE = "20f"

CAP_UNIT = 0.603e-12    # cap_cmim 20u x 20u, from the kit model at typical (C2)
SMALL_UNIT = 0.1516e-12 # cap_cmim 10u x 10u (C1 and C3, for finer steps)
RSH, RHEAD, RW = 260.0, 70.0, 1.0   # rppd: sheet ohm/sq, two heads (ohm um), width um


def cap_units(value, unit=CAP_UNIT):
    return max(1, round(value / unit))


def rppd_length(value):
    """Body length in um of a 1 um wide rppd for VALUE ohm (heads taken off)."""
    return round((value - RHEAD / RW) / RSH * (RW + 0.006), 2)


TEXT = f"""
Third-order passive loop filter (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section VI: the series RC with its parallel capacitor, plus one more pole).
  in  --C1-- vss                    C1 = {C1*1e12:g} pF  ({cap_units(C1, SMALL_UNIT)} x cap_cmim 10u x 10u)
  in  --R1-- z --C2-- vss           R1 = {R1/1e3:g} kohm (rppd w=1u l={rppd_length(R1)}u), C2 = {C2*1e12:g} pF ({cap_units(C2)} x cap_cmim 20u x 20u): the zero
  in  --R3-- vtune --C3-- vss       R3 = {R3/1e3:g} kohm (rppd w=1u l={rppd_length(R3)}u), C3 = {C3*1e12:g} pF in all ({cap_units(C3 - VTUNE_LOAD, SMALL_UNIT)} x cap_cmim 10u x 10u and about {VTUNE_LOAD*1e12:g} pF of varactor and wire): the extra pole
Sizes: model/loop_design.py with the pump current (102 uA at icp = 3, mean of up and down at 0.6 V)
and the VCO gain (110 MHz/V on band 21) measured at the typical corner, N = 24.3, for a closed-loop
bandwidth of 1.5 MHz: crossover 0.92 MHz, phase margin 60.9 deg as designed. The zero sits a factor 6
below the crossover (more margin than the usual 4, and a shorter settling tail); R3 = R1 keeps the
extra pole's resistor on the same rppd. rppd bodies tie to vss.
vtune carries a wire load of {VTUNE_WIRE} (kit parasitic model): the line to the varactors and the monitor.
"""

c = Cell("lpf", [("in", "inout"), ("vtune", "out"), ("vss", "inout")], TEXT)
c.cmim("C1", "in", "vss", w="10u", l="10u", m=cap_units(C1, SMALL_UNIT))
c.rppd("R1", "in", "z", w="1u", l=f"{rppd_length(R1)}u")
c.cmim("C2", "z", "vss", w="20u", l="20u", m=cap_units(C2))
c.rppd("R3", "in", "vtune", w="1u", l=f"{rppd_length(R3)}u")
c.cmim("C3", "vtune", "vss", w="10u", l="10u", m=cap_units(C3 - VTUNE_LOAD, SMALL_UNIT))
c.wire_load("CWVT", "vtune", "vss", VTUNE_WIRE)
c.write(Path(__file__).resolve().parents[1])
