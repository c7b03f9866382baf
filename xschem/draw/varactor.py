"""varactor: the sg13_lv_nmos (rfmode=1) inversion-mode MOS varactor pair of the VCO tank."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

W, L, NG = "64u", "0.2u", 32
TEXT = f"""Inversion-mode MOS varactor pair (ports outp outn vtune vss).
MV1/MV2: sg13_lv_nmos rfmode=1 w={W} l={L} ng={NG} (2 um fingers), gate on a tank side, drain and source
tied to vtune, body on vss. The tank's common mode is vdd (coil centre tap), so the gate-channel
voltage is about vdd - vtune: raising vtune from 0.3 V to 0.9 V moves the device from strong
inversion (largest capacitance) towards depletion, lowering the capacitance and raising the
frequency (positive gain, as the pump expects). Inversion mode because the channel charge comes
from the tied drain and source at once; accumulation would need an n-well body that this
device does not have. l=0.2u: at 0.5 um the channel resistance gives Q about 10 at 3.6 GHz, at
0.2 um about 30, and the fixed overlap share is still small. w={W} per side: a gain of about
95 to 120 MHz/V at 0.6 V near 3.6 GHz over the corners (75 to 100 MHz/V averaged over 0.3-0.9 V
from the lowest to the highest band), so each band's tuning range is more than three coarse steps.
The gate oxide sees vdd plus the swing minus vtune, up to about 1.3 V at vtune 0.3 V.
The varactor is rfmode=1 because the kit's svaricap stops transients above 50 C.
CV: cap_cmim 4u x 4u (about 25 fF) from vtune to vss, a local decoupling capacitor, so that vtune is
never a node loaded only by rfmode devices (such a node can stop a transient)."""

c = Cell("varactor", [("outp", "inout"), ("outn", "inout"), ("vtune", "in"), ("vss", "inout")], TEXT)
for name, gate in (("MV1", "outp"), ("MV2", "outn")):
    c.add("sg13g2_pr/sg13_lv_nmos.sym", name, {"D": "vtune", "G": gate, "S": "vtune", "B": "vss"},
          w=W, l=L, ng=NG, m=1, model="sg13_lv_nmos rfmode=1", spiceprefix="X")
c.cmim("CV", "vtune", "vss", w="4u", l="4u")
c.write(Path(__file__).resolve().parents[1])
