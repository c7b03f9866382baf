"""cp: charge-removal charge pump (Type B) with a binary current multiplier and a preset gate."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schgen import Cell  # noqa: E402

# Unit mirror devices of the multiplier: the same geometry as the bias cell's vbn and vbp devices.
UNIT_N = dict(w="8u", l="2u")    # nmos unit, 25 uA at vbn
UNIT_P = dict(w="16u", l="2u")   # pmos unit, 25 uA at vbp
# Output current sources and their diode replicas (1:1, so the replica carries Icp).
OUT_P = dict(w="48u", l="0.4u", ng=6)
OUT_N = dict(w="24u", l="0.5u", ng=4)
# Source-side switches (and their always-on replicas) and the charge-removal devices.
SW_P = dict(w="32u", l="0.13u", ng=8)
SW_N = dict(w="4u", l="0.13u", ng=2)
CR_P = dict(w="2u", l="0.13u")   # pmos: pulls ncs to vdd while dn is low
CR_N = dict(w="6u", l="0.13u", ng=2)   # nmos: pulls pcs to vss while up is low
DN_EXTRA = dict(w="32u", l="0.13u", ng=8)   # load balance: gate width of MSP + MRN less MSN + MRP
# Kick compensation: cap_cmim from upb to vqbp and from dn to vqbn (side, fF ~ 1.5 x side^2)
KICK_P = "5.8u"
KICK_N = "3.4u"
LINE_C = "5.8u"
# Decoupling of the current-source gates (cap_cmim, about 0.6 pF per 20u x 20u).
DECAP_M = 16

TEXT = f"""
Charge-removal charge pump (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section V.B, Type B) with a current multiplier (Section V.A).
Output branch: vdd - MSP (switch, gate upb) - pcs - MOP (current source, gate vqbp) - out -
MON (current source, gate vqbn) - ncs - MSN (switch, gate dn) - vss. The switches sit at the source
side towards the rails; the current sources sit next to the output. Charge removal: MRN (nmos, gate
upb) pulls pcs to vss while up is low, MRP (pmos, gate dn) pulls ncs to vdd while dn is low. That
cuts the current tail at turn-off (no charge left on pcs/ncs to leak into out) and resets the
sources' Vgs below 0 V every cycle. Compliance that follows: while idle, MOP conducts from out to
pcs once out > vqbp + |Vtp| (upper limit), MON conducts from ncs to out once out < vqbn - Vtn (lower
limit); saturation of MOP/MON sets the same kind of limits while on.
Current multiplier: Icp = (icp + 1) x 25 uA. NMOS units (MNA*, {UNIT_N['w']}/{UNIT_N['l']}, gate vbn,
m = 1 always + 1, 2, 4, 8 for icp[0..3]) sink into the pmos diode MQP (geometry of MOP, source
through MQPS, a replica of MSP held on): vqbp. PMOS units (MPA*, {UNIT_P['w']}/{UNIT_P['l']}, gate vbp)
source into the nmos diode MQN (geometry of MON, through MQNS): vqbn. Unit switches MNS*/MPS* sit at
the drain side of the units so the unit Vgs equals the bias cell's; bit k enables (icp[k] and not
preset) by a kit nor2b_1. Long units (l=2u, large area) for matching, see the bias cell text.
MOP {OUT_P['w']}/{OUT_P['l']} and MON {OUT_N['w']}/{OUT_N['l']}: Vov about 0.15 V at 200 uA (headroom for 0.3-0.9 V),
area for matching. Switches MSP {SW_P['w']}, MSN {SW_N['w']} (min length): about 60 mV at 200 uA.
Kick compensation: CKP (about 50 fF, upb to vqbp) and CKN (about 17 fF, dn to vqbn) return the charge
that MOP/MON's gates take from vqbp/vqbn as pcs/ncs swing at each pulse; CKU/CKDB/CKND even out the lines.
Decaps {DECAP_M} x cap_cmim 20u x 20u (about 4.8 pF) hold vqbp to vdd and vqbn to vss against the
gate kick of MOP/MON at each pulse.
Dummies MDU*/MDD* give up and dnb the same gate load as upb and dn, and MDXD/MDXB add gate width on dn
and dnb up to that of upb (MSP + MRN), so the four PFD lines switch alike.
preset (active high): transmission gate MTN/MTP ties out to vmid; the multiplier is switched off
and MCP/MCN clamp vqbp to vdd and vqbn to vss, so no pump current fights the preset.
"""

c = Cell("cp", [("up", "in"), ("upb", "in"), ("dn", "in"), ("dnb", "in"), ("icp[3]", "in"),
                ("icp[2]", "in"), ("icp[1]", "in"), ("icp[0]", "in"), ("preset", "in"), ("vbn", "in"),
                ("vbp", "in"), ("vmid", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")], TEXT)
# control: presetb and the unit enables
c.stdcell("inv_1", "XIPR", {"A": "preset", "Y": "presetb"})
units = [("u", "presetb", "preset", 1)]
for k in range(4):
    c.stdcell("nor2b_1", f"XEN{k}", {"A": "preset", "B_N": f"icp[{k}]", "Y": f"en{k}"})
    c.stdcell("inv_1", f"XENB{k}", {"A": f"en{k}", "Y": f"enb{k}"})
    units.append((str(k), f"en{k}", f"enb{k}", 2 ** k))
for tag, en, enb, m in units:
    c.nmos(f"MNA{tag}", f"na{tag}", "vbn", "vss", "vss", m=m, **UNIT_N)
    c.nmos(f"MNS{tag}", "vqbp", en, f"na{tag}", "vss", w="2u", l="0.13u", m=m)
    c.pmos(f"MPA{tag}", f"pa{tag}", "vbp", "vdd", "vdd", m=m, **UNIT_P)
    c.pmos(f"MPS{tag}", "vqbn", enb, f"pa{tag}", "vdd", w="4u", l="0.13u", m=m)
# diode replicas
c.pmos("MQP", "vqbp", "vqbp", "qps", "vdd", **OUT_P)
c.pmos("MQPS", "qps", "vss", "vdd", "vdd", **SW_P)
c.nmos("MQN", "vqbn", "vqbn", "qns", "vss", **OUT_N)
c.nmos("MQNS", "qns", "vdd", "vss", "vss", **SW_N)
c.pmos("MCP", "vqbp", "presetb", "vdd", "vdd", w="1u", l="0.13u")
c.nmos("MCN", "vqbn", "preset", "vss", "vss", w="1u", l="0.13u")
c.cmim("CDP", "vdd", "vqbp", w="20u", l="20u", m=DECAP_M)
c.cmim("CDN", "vqbn", "vss", w="20u", l="20u", m=DECAP_M)
# output branch
c.pmos("MSP", "pcs", "upb", "vdd", "vdd", **SW_P)
c.nmos("MRN", "pcs", "upb", "vss", "vss", **CR_N)
c.pmos("MOP", "out", "vqbp", "pcs", "vdd", **OUT_P)
c.nmos("MON", "out", "vqbn", "ncs", "vss", **OUT_N)
c.nmos("MSN", "ncs", "dn", "vss", "vss", **SW_N)
c.pmos("MRP", "ncs", "dn", "vdd", "vdd", **CR_P)
# dummy gate loads on up and dnb, equal to those on upb and dn
c.pmos("MDUP", "vdd", "up", "vdd", "vdd", **SW_P)
c.nmos("MDUN", "vss", "up", "vss", "vss", **CR_N)
c.nmos("MDDN", "vss", "dnb", "vss", "vss", **SW_N)
c.pmos("MDDP", "vdd", "dnb", "vdd", "vdd", **CR_P)
# kick compensation: upb falls as pcs rises (which pulls vqbp up through MOP's gate), dn rises as ncs
# falls; each cap returns about the charge of that kick. Equal caps on the other lines keep them alike.
c.cmim("CKP", "vqbp", "upb", w=KICK_P, l=KICK_P)
c.cmim("CKN", "vqbn", "dn", w=KICK_N, l=KICK_N)
c.cmim("CKND", "vss", "dn", w="4.6u", l="4.6u")
c.cmim("CKU", "vss", "up", w=LINE_C, l=LINE_C)
c.cmim("CKDB", "vss", "dnb", w=LINE_C, l=LINE_C)
# extra gate load on dn and dnb so that all four PFD lines carry the load of upb (MSP + MRN)
c.nmos("MDXD", "vss", "dn", "vss", "vss", **DN_EXTRA)
c.nmos("MDXB", "vss", "dnb", "vss", "vss", **DN_EXTRA)
# preset transmission gate
c.nmos("MTN", "out", "preset", "vmid", "vss", w="2u", l="0.13u")
c.pmos("MTP", "out", "presetb", "vmid", "vdd", w="4u", l="0.13u")
c.wire_load("CWOUT", "out", "vss", "5f")
c.write(Path(__file__).resolve().parents[1])
