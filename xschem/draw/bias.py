"""bias: beta-multiplier reference with start-up and power-down; pump, tail, mid-rail and window outputs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

UNIT_N = dict(w="8u", l="2u")     # vbn device: the pump multiplier's nmos unit (25 uA)
UNIT_P = dict(w="16u", l="2u")    # vbp device: the pump multiplier's pmos unit (25 uA)
K = 4                             # beta-multiplier ratio
R_CORE = dict(w="1u", l="16.5u", b=0)  # sets Iref = 25 uA at typical (rppd)
R_UNIT = dict(w="1u", l="4u")     # divider unit (about 1.1 kohm); 7 + 5 + 5 + 7 units

TEXT = f"""
Self-biased reference (beta multiplier) and the bias outputs.
Core: MP1/MP2 (pmos, the vbp unit {UNIT_P['w']}/{UNIT_P['l']}) mirror; MN1 (nmos {UNIT_N['w']}/{UNIT_N['l']}) diode at n1;
MN2 = {K} x MN1 with rppd RC ({R_CORE['w']} x {R_CORE['l']}) at its source. Iref = 25 uA at typical, set by RC and
the beta of MN1 (Iref ~ 2 (1 - 1/sqrt(K))^2 / (beta R^2) in strong inversion, ~ n Vt ln(K) / R in weak),
so it follows 1/(mu R^2): see the corner runs for the spread.
Start-up: MPS (long pmos, gate pd) pulls st high while n1 is low; MNI (gate st) then injects current from
np into n1. Once n1 reaches Vgs, MNS (gate n1) pulls st low and MNI is off.
Outputs: vbp = np (gate of the core's pmos diode MP2: 25 uA in a {UNIT_P['w']}/{UNIT_P['l']} pmos, source at vdd).
vbn: MP3 (unit pmos, 25 uA) into the diode MNB ({UNIT_N['w']}/{UNIT_N['l']} nmos, source at vss).
vbtail: MP4 (4 x unit pmos, 100 uA) into the diode MNT, sg13_lv_nmos w=5u l=0.5u ng=1 m=1: the VCO tail
mirrors copies of MNT.
vmid, vthi, vtlo: rppd divider of identical units ({R_UNIT['w']} x {R_UNIT['l']}, about 1.1 kohm each) from vdd:
7 units to vthi, 5 to vmid, 5 to vtlo, 7 to vss through the switch MNDV: vthi = 17/24 vdd (0.85 V),
vmid = vdd/2 (0.60 V), vtlo = 7/24 vdd (0.35 V); about 45 uA; vmid source resistance about 6.6 kohm.
Power-down (pd high): MPPD pulls np to vdd (vbp = vdd, all pmos off), MNPD pulls n1 to vss, MNBD pulls
vbn and MNTD vbtail to vss, MPS is off and MNSD holds st low, MNDV opens the divider (vmid, vthi, vtlo go
to vdd): no current flows. pd low: working.
Decaps (cap_cmim, 1.2 pF) on vbn (to vss), vbp (to vdd), vbtail, vmid, vthi and vtlo (to vss): the window
comparators kick vthi/vtlo at each clock, and without them the thresholds moved by about 50 mV; wire loads on
the outputs.
"""

c = Cell("bias", [("pd", "in"), ("vbn", "out"), ("vbp", "out"), ("vbtail", "out"), ("vmid", "out"),
                  ("vthi", "out"), ("vtlo", "out"), ("vdd", "inout"), ("vss", "inout")], TEXT)
# pd inverter
c.pmos("MPI", "pdb", "pd", "vdd", "vdd", w="1u", l="0.13u")
c.nmos("MNIV", "pdb", "pd", "vss", "vss", w="0.5u", l="0.13u")
# core
c.pmos("MP1", "n1", "vbp", "vdd", "vdd", **UNIT_P)
c.pmos("MP2", "vbp", "vbp", "vdd", "vdd", **UNIT_P)
c.nmos("MN1", "n1", "n1", "vss", "vss", **UNIT_N)
c.nmos("MN2", "vbp", "n1", "nr", "vss", m=K, **UNIT_N)
c.rppd("RC", "nr", "vss", **R_CORE)
# start-up
c.pmos("MPS", "st", "pd", "vdd", "vdd", w="0.5u", l="10u")
c.nmos("MNS", "st", "n1", "vss", "vss", w="2u", l="0.13u")
c.nmos("MNSD", "st", "pd", "vss", "vss", w="0.5u", l="0.13u")
c.nmos("MNI", "vbp", "st", "n1", "vss", w="0.5u", l="0.5u")
# power-down clamps
c.pmos("MPPD", "vbp", "pdb", "vdd", "vdd", w="1u", l="0.13u")
c.nmos("MNPD", "n1", "pd", "vss", "vss", w="1u", l="0.13u")
# vbn
c.pmos("MP3", "vbn", "vbp", "vdd", "vdd", **UNIT_P)
c.nmos("MNB", "vbn", "vbn", "vss", "vss", **UNIT_N)
c.nmos("MNBD", "vbn", "pd", "vss", "vss", w="1u", l="0.13u")
# vbtail
c.pmos("MP4", "vbtail", "vbp", "vdd", "vdd", m=4, **UNIT_P)
c.nmos("MNT", "vbtail", "vbtail", "vss", "vss", w="5u", l="0.5u", ng=1, m=1)
c.nmos("MNTD", "vbtail", "pd", "vss", "vss", w="1u", l="0.13u")
# divider: 7 + 5 + 5 + 7 identical units
taps = ["vdd"] + ["d%d" % k for k in range(1, 24)] + ["dbot"]
names = {7: "vthi", 12: "vmid", 17: "vtlo"}
taps = [names.get(k, t) for k, t in enumerate(taps)]
for k in range(24):
    c.rppd(f"RD{k}", taps[k], taps[k + 1], **R_UNIT)
c.nmos("MNDV", "dbot", "pdb", "vss", "vss", w="10u", l="0.13u", ng=2)
# decaps and wire loads
c.cmim("CBN", "vbn", "vss", w="20u", l="20u", m=2)
c.cmim("CBP", "vdd", "vbp", w="20u", l="20u", m=2)
c.cmim("CBT", "vbtail", "vss", w="20u", l="20u", m=2)
# the window thresholds and vmid: decaps against the comparators' kickback (source resistance ~7 kohm)
for net in ("vmid", "vthi", "vtlo"):
    c.cmim(f"CD{net}", net, "vss", w="20u", l="20u", m=2)
for net in ("vbn", "vbp", "vbtail", "vmid", "vthi", "vtlo"):
    c.wire_load(f"CW{net}", net, "vss", "10f")
c.write(Path(__file__).resolve().parents[1])
