v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: leaf cell; this xschem schematic is its source

Charge-removal charge pump (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section V.B, Type B) with a current multiplier (Section V.A).
Drawing: the enable logic (kit gates) at the far left; then the binary-weighted unit rows, the pmos
units MPA* over their switches MPS* (vbp along the units' gates, vqbn along the switches' drains) and
below them the nmos switches MNS* over their units MNA* (nsum along the switches' drains, vbn along the
units' gates); right of the rows the vqbp replica, the vqbn replica and the output branch, with out
running right to its pin past the preset switch MTN/MTP, which hangs from it; MCP, CDP and CKP hang on vqbp
(the MQP-MOP gate line), MCN and CDN on vqbn, CKN on the MQN-MON gate line; below, the PFD line loads
and the cascode biases (vcn and vcu labelled at the gates they feed). vdd runs along the top, vss along
the bottom.
Wire loads: the cell is drawn, so its own wiring comes from its layout's extraction and this schematic
holds no wire-load capacitor of its own (the former estimate CWOUT, 5 fF on out, is gone); the nets
between cells keep their estimated loads in the level above (the loop's SPICE level: 15 fF on the pump
output, 10 fF on each PFD line). The figures below were run with CWOUT in the schematic.
Output branch (drawn upright in the centre, vdd at the top, right of the replicas; MRN and MRP beside
pcs and ncs): vdd - MSP (switch, gate upb) - pcs - MOP (current source, gate vqbp) - out - MONC (cascode, gate vcn) - xn - MON (current sink, gate vqbn) - ncs - MSN
(switch, gate dn) - vss. The switches sit at the rail side; the source and the cascoded sink sit next to
the output. Charge removal: MRN (nmos, gate upb) pulls pcs to vss while up is low, MRP (pmos, gate dn)
pulls ncs to vdd while dn is low. That cuts the current tail at turn-off (no charge left on pcs/ncs to
leak into out) and resets the sources' Vgs below 0 V every cycle. MRN 6u (ng=2): a 1u or 3u one left
pcs above vqbp + |Vtp| for about 50 ps after up fell at fast (notes/pump-pcs-tail.md). MRP 6u (was 2u), as
MRN: a 2u MRP left a dn current tail of about 40 ps after dn fell (-2.06 fC a cycle at zero offset,
typical; 4u: -0.92 fC, 6u: -0.14 fC); its dummy MDDP on dnb follows it. Idle leak (NOT solved): while
idle MRN holds pcs at vss, so MOP's source becomes out and MOP sinks from out with Vsg = out - vqbp, its
on-state Vsg less (vdd - out); MRP holds ncs at vdd, so MON (gate vqbn) feeds xn from ncs, xn settles
at out, and MONC passes MON's current into out, with MON's Vgs = vqbn - out, its on-state Vgs less out.
Hot, these subthreshold currents reach 0.1 to 0.7 uA at the window's ends (figures below).
Why the sink is cascoded and the source is not: the kit's nmos has a low output resistance even when
long (a lone MON of 96u/4u still rose from 99.5 to 111.9 uA from 0.35 to 0.85 V), so the sink needs
MONC; MONC's inner node xn hardly moves between pulses (MON's source ncs is pulled to vdd, so MON
only tops xn up to about vqbn - Vtn). A pmos cascode (tried, with MOPC wide-swing biased) matched
in DC but its inner node was drained through MOP into the cleared pcs at every idle and refilled at
each pulse: static phase error -30 ps at fast (notes/pump-match-output-voltage.md). So MOP stands alone
and is long instead.
Replicas (left of the output branch, each beside the device it mirrors, gates joined by a wire; MQPS,
MQP and MNCU in one column from vdd down to nsum, MQNC, MQN and MQNS beside MONC, MON and MSN): vqbp
from the diode MQP
(= MOP) over MQPS (= MSP, held on); vqbn from MQNC (= MONC, gate vcn) over MQN (= MON) over MQNS (= MSN,
held on), MQN's gate taken at MQNC's drain (a wide-swing cascode mirror): MQN and MON see the same
drain voltage, vcn - Vgs(MONC), whatever the output does.
Current multiplier: Icp = (icp + 1) x Iu, Iu the unit current of the bias cell's outputs (each unit is a
copy of the bias cell's output unit: 25 uA in the pump benches, which make the bias from an ideal 25 uA
reference; from the bias cell 23.7 uA at typical, 27 C, and 21.2 to 38.9 uA over the corners and
-40 to 105 C: figures below). NMOS units (MNA*, 8u/2u, gate vbn, m = 1 always + 1, 2,
4, 8 for icp[0..3]) sink through their switches MNS* into nsum, and from there through the cascode MNCU
from the pmos diode MQP: vqbp. PMOS units (MPA*, 16u/2u, gate vbp) source through MPS* into the
replica stack MQNC/MQN: vqbn. Unit switches MNS*/MPS* sit at the drain side of the units so the unit Vgs
equals the bias cell's; bit k enables (icp[k] and not preset) by a kit nor2b_1. Long units (l=2u,
large area) for matching, see the bias cell text.
MNCU (32u/0.5u) holds the nmos units' drains at about their diode's voltage: its gate vcu comes from a
pmos unit (MBUU, 16u/2u, gate vbp, 25 uA) into MBU2 (6u/0.5u) over MBU1 (8u/2u, a copy of one unit's
diode, so bu1 = vbn), so nsum = vcu - Vgs(MNCU) sits near vbn. Without it the units sank straight from
vqbp, 0.55 V at slow to 0.75 V at fast against vbn, and the up current ran 12.7% high at fast (112.7
uA at icp 3, 0.6 V) and 1.2% low at slow -40 C. MBU2 6u: its Vgs is about MNCU's at 100 to 125 uA.
Where vqbp is lowest (slow, -40 C: 0.55 V) MNCU still has 0.11 V across it (nsum 0.44 V).
Sizes of the output branch and its replicas:
MOP = MQP 64u/0.8u ng=8 (was 48u/0.4u): the length for output resistance (the up current falls 3.4 to
5.7% from 0.35 to 0.85 V, against 6 to 10% before), the width to keep its overdrive low enough that it
stays saturated to 0.85 V at the slow corner's 1.14 V. 96u/0.8u fell less (worst match 5.9% against
6.3%) but its gate, four times the old one, moved the static phase error by about -15 ps; 64u/0.8u
centres it (slow and fast, no mismatch, vmid: +0.5 and -0.4 ps; notes/pump-match-output-voltage.md).
MON = MQN 32u/1u: the sink's mirror pair sets most of the random up/down mismatch (kit nmos sigma(Vt)
3.9 mV/sqrt(W L um^2), pmos 2.2); 2.7 times the earlier 24u/0.5u area halved it (sd of the up/down
difference 1.3%, typical, seeds 1-10). MQN is now equal to MON (it was 33u, 3% less sink current to
centre the window ends of the uncascoded sink). MONC = MQNC 32u/0.5u: short for a low saturation
voltage at 0.35 V, long enough for gain. vcn from a pmos unit (MBNU, 16u/2u, gate vbp, 25 uA) into the
diode MBN 0.75u/1u: MBN's Vgs less MONC's sets MON's drain xn. Narrow, so that xn's on-state level lies
near the level that MON fills it to while the pump idles (MRP holds ncs at vdd, and MON tops xn up to
about vqbn - Vtn): with a 1.5u MBN (xn at 0.16 to 0.27 V on) the first dn pulse after a long idle took
less charge, as MON first pulled xn down, and the pump bench's filter input opened its window up to
8.2 mV above the hold, past its 8 mV check, at four typical samples and one fast one (notes/pump-static-
hold-start.md); with 0.75u the worst start is 7.4 mV (fast, sample 9, vthi) and every sample runs. The
narrower MBN costs some match at the hot corners (slow, 105 C, 0.85 V: -6.53% against -4.77% with 1.5u);
a 2u MBN left MON nearer the edge of saturation (worst match 3.7% against 2.7% with the two cascodes).
Switches MSP 32u, MSN 8u (min length): 9 and 11 mV at 125 uA (slow, -40 C). The replica switches match
them: MQPS = MSP, MQNS = MSN (a 4u MQNS beside an 8u MSN put the sink 12% high), so each diode sees its
output branch's source drop.
Kick compensation: CKP (5.8u square, about 50 fF, upb to vqbp) and CKN (about 45 fF, dn to vqbn, scaled
with MON's gate area) return the charge that MOP/MON's gates take from vqbp/vqbn as pcs/ncs swing at
each pulse; CKU/CKDB/CKND even out the lines (CKND shrunk as CKN grew, so dn keeps its load). CKND is
2u x 2u, the smallest cap_cmim that the kit's generator draws and its DRC passes (the 1.35u that kept
dn's load fails MIM.h; the generator clamps under 2 um): about 7.5 fF against 3.8 fF (the generator's
1.5 fF/um2 and 0.19 fF/um), so dn carries about 3.7 fF more; the static phase error with it is below
(notes/cp-layout-cknd-size.md). CKP was
not grown with MOP: four times its area (with a 96u MOP) moved the static phase error to -67 ps at slow,
vmid, as upb's load grew; the static phase error with it as drawn is below.
Decaps CDP and CDN, 16 x cap_cmim 20u x 20u each (6400 um2, about 9.6 pF at the kit's 1.5 fF/um2), hold
vqbp to vdd and vqbn to vss against the gate kick of MOP/MON at each pulse. vcn and vcu have none.
Each decap's second terminal, the MIM's bottom plate (Metal5, over the substrate), is on a supply: CDP is
drawn turned over (top plate on vqbp, bottom plate on vdd), CDN has its top plate on vqbn, its bottom on vss.
Figures (transistors, schematic; benches/pump_dc.py, up and dn each held on, bias made from a 25 uA
reference as the bias cell makes them; up - down over their mean at 0.35 / 0.6 / 0.85 V):
  typical -40 C: icp 3 +3.18 / +0.55 / -3.13 %, icp 4 +2.55 / +0.06 / -3.50 %
  typical 105 C: icp 3 +2.47 / -2.37 / -5.39 %, icp 4 +2.62 / -1.83 / -4.88 %
  slow -40 C:    icp 3 +1.38 / -1.47 / -5.75 %, icp 4 +0.86 / -1.82 / -6.01 %
  slow 105 C:    icp 3 +2.53 / -2.60 / -6.53 %, icp 4 +2.47 / -2.24 / -6.47 %
  fast -40 C:    icp 3 +4.40 / +1.94 / -1.32 %, icp 4 +3.73 / +1.39 / -1.74 %
  fast 105 C:    icp 3 +1.98 / -2.54 / -5.12 %, icp 4 +2.33 / -1.82 / -4.38 %
  worst 6.53% (slow, 105 C, icp 3, 0.85 V: up 96.0, down 102.5 uA) against the row's 10%; before the
  cascode, MNCU and the longer MOP the worst was 18.0% (fast, -40 C, icp 3, 0.35 V).
In the window (vtlo to vthi: 0.6 V above) the largest part is -2.60% (slow, 105 C, icp 3, 0.6 V) at
vmid; with the 1.5u MBN the window's ends gave -2.81 to +2.74% over the 12 conditions, and with the
kit's mismatch (pump bench, ten samples a corner, icp 3) -3.25 to +5.52%.
nsum sits -2 to +32 mV from vbn (0.34 to 0.44 V over the corners; vqbp 0.55 to 0.81 V).
Static phase error (benches/pump.py, ten mismatch samples at each corner, seeds 1 to 10, icp 3, worst
of vtlo, vmid, vthi), with the detector of xschem/pfd.sch (its semi-static flops): typical -17.47 to
+9.08 ps (worst sample 9), slow -25.23 to +17.01 ps (worst sample 9), fast -12.88 to +7.92 ps (worst
sample 9), against the row's 30 ps; every sample's filter input within 7.2 mV of its hold (`python3
benches/pump.py --corner CORNER --seed N --rundir DIR` on the tree of commit bd776db, where this was
written, 41 to 129 s each). Without mismatch at the other temperature ends: typical -40 C +1.82 ps,
typical 105 C -6.69 ps, slow -40 C +5.95 ps, fast 105 C -7.34 ps (`python3 benches/pump.py --corner
CORNER --temp T --rundir DIR`, the same tree). With the former detector of kit flops the same pump gave
typical -12.97 to +4.01, slow -16.83 to +8.16, fast -9.07 to +3.63 ps (worst sample 6 each; `python3
benches/pump.py --corner CORNER --seed N --rundir DIR` on the tree of commit 462eea8, where that was
written; sample numbers do not pair across detectors, as the detector's device
count changes every later device's mismatch draw); before this pump's redesign +6.9 to +23.9 ps
(slow, sample 8, the sign-off run of commit 21e6b38). The figures of this paragraph so far come from
before the cell was drawn (CKND 1.35u, a 5 fF estimated wire load on out). With CKND 2u and no wire
load (transistors, schematic; the same bench through `signoff sim signoff/pll.toml pump --corner
CORNER` on the tree of commit 8f21e85): slow -23.93 to +18.07 ps, fast -12.46 to +8.25 ps (worst sample
9 each); without mismatch, vtlo / vmid / vthi: slow +2.26 / -1.87 / -4.22 ps, fast -0.79 / -2.18 /
-2.50 ps (`python3 benches/pump.py --corner CORNER --rundir DIR`, the same tree).
Layout: layout/cp.tcl (Magic; signoff/cp.toml's drc, lvs and pex pass; 33874 um2). On the netlist
signoff extracts from it (extracted layout, capacitance only: 1399 fF of wiring, out 41, pcs 28, ncs 20,
xn 11 fF; 213 PSP instances, one a finger, against the schematic's 82) the same bench gave slow
-25.36 to +9.50 ps (worst sample 9), fast -10.17 to +12.95 ps (worst sample 2), every sample ran
(`signoff sim` of the pump bench at CORNER through a copy of signoff/pll.toml with the pump's layout
listed, not kept in the repository, on the tree of commit beabe15, where this was written); without
mismatch slow -3.13 / -5.76 / -7.58 ps, fast +0.18 / +0.77 / +2.99 ps (`python3 benches/pump.py
--corner CORNER --cells DIR` with that netlist, the same tree). Fast sample 9's filter input opened
its window 8.0 mV off the hold at vthi, at the bench's limit (on the schematic 6.7 mV): xn's wiring
costs the start pulse charge, and two earlier placements with more of it stopped there
(notes/cp-layout-static-phase-error.md). pump_dc
on the extracted layout gives the table above to the digits shown at every corner and temperature
(`signoff run signoff/cp.toml` on the tree of commit beabe15).
The pump_dc table above comes from design runs on this schematic's netlist at each corner at -40 and
105 C, rerun with the bias cell as drawn, the same figures to the digits shown (`python3
benches/pump_dc.py --corner CORNER --temp T --rundir DIR` on the tree of commit 462eea8, where this was
written).
With the bias cell (transistors, schematic; the bias cell as drawn, its outputs into the pump's bias pins;
up or dn held on, or both off for the idle leak, the output held at 0.35, 0.6 and 0.85 V; a design
script not kept in the repository, on the tree of commit 59333a0, where this was written): pump current
at icp 3, 0.6 V (mean of up and down),
worst saturation margin vds - vdsat (PSP's vdss) of each current device while on, over icp 3 and 4 and
0.35 to 0.85 V (mV; the worst at 0.35 V but where noted), and idle current into out at 0.35 / 0.85 V (icp
3; icp 4 about twice):
  typical -40 C: 106.6 uA; MONC -40, MQNC +1, MNCU +96, MON +97, MOP +173; leak +0.42 / -0.26 nA
  typical  27 C:  94.9 uA; MONC -93, MQNC -85, MON +96, MNCU +116, MOP +151; leak +6.2 / -3.8 nA
  typical 105 C: 128.5 uA; MONC -225, MQNC -215, MNCU +35, MON +62, MOP +95; leak +163 / -88 nA
  slow -40 C:     86.6 uA; MONC -20, MNCU -3, MQNC +52, MON +93, MOP +124; leak +0.22 / -2.3 nA
  slow  27 C:     84.9 uA; MONC -86, MQNC -44, MNCU -2, MON +98, MOP +95; leak +4.5 / -28 nA
  slow 105 C:    106.4 uA; MONC -198, MQNC -169, MNCU -51, MBUU -9, MOP +46, MON +71; leak +95 / -328 nA
  fast -40 C:    114.9 uA; MONC -41, MQNC -36, MON +95, MNCU +227, MOP +231; leak +0.53 / -0.03 nA
  fast  27 C:    114.8 uA; MQNC -125, MONC -112, MON +95, MOP +202; leak +10 / -0.7 nA
  fast 105 C:    155.5 uA; MQNC -259 (at 0.6 V), MONC -255, MON +50, MOP +144; leak +285 / -24 nA
  (icp 4 at 0.35 / 0.85 V, 105 C: typical +341 / -193, slow +194 / -680, fast +620 / -55 nA.)
The pump current at icp 3 thus spreads from 84.9 uA (slow, 27 C) to 155.5 uA (fast, 105 C), 1.83 times,
and is not 100 uA: the bias cell's unit current is its reference (23.5 uA at typical, 27 C; 19.4 to 37.6
uA over the corners and temperatures) plus, at -40 C, the start-up's MNI share (about a tenth; see the
bias cell's text). The cell is NOT yet fit to draw: MONC is out of saturation at 0.35 V at every point,
and MQNC (the replica's cascode, drain at vqbn = Vgs(MQN), 0.34 to 0.39 V hot) is in triode hot, where
yn no longer follows xn; MNCU sits at the edge at slow. Cause and the redesign tried (kept out of the
cell: it stopped the pump bench's hold check) are in notes/pump-cascode-headroom.md, the leak's in
notes/pump-idle-leak.md. The units and their mirrors (MNA*, MPA*, MBNU) keep +22 to +417 mV. Switch
drops 5 to 18 mV (MSN at fast, 105 C).
Dummies MDU*/MDD* give up and dnb the same gate load as upb and dn, and MDXD/MDXB add gate width on dn
and dnb up to that of upb (MSP + MRN), so the four PFD lines switch alike.
preset (active high): transmission gate MTN/MTP ties out to vmid; the multiplier is switched off
and MCP/MCN clamp vqbp to vdd and vqbn to vss, so no pump current fights the preset; the cascode biases vcn and vcu stay on
(MBNU and MBUU, 25 uA each).} 1700 -800 0 0 0.3 0.3 {}
C {ipin.sym} -760 260 0 0 {name=p_up lab=up}
C {ipin.sym} -760 440 0 0 {name=p_upb lab=upb}
C {ipin.sym} -760 560 0 0 {name=p_dn lab=dn}
C {ipin.sym} -760 860 0 0 {name=p_dnb lab=dnb}
C {ipin.sym} -1360 -180 0 0 {name=p_icp_3_ lab=icp[3]}
C {ipin.sym} -1360 -300 0 0 {name=p_icp_2_ lab=icp[2]}
C {ipin.sym} -1360 -420 0 0 {name=p_icp_1_ lab=icp[1]}
C {ipin.sym} -1360 -540 0 0 {name=p_icp_0_ lab=icp[0]}
C {ipin.sym} -1500 -680 0 0 {name=p_preset lab=preset}
C {ipin.sym} -780 -150 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -780 -580 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} 1240 -280 0 0 {name=p_vmid lab=vmid}
C {opin.sym} 1560 -440 0 0 {name=p_out lab=out}
C {iopin.sym} -720 -700 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -720 0 0 1 {name=p_vss lab=vss}
T {enable logic (kit gates): en_k = icp[k] and not preset, enb_k its inverse} -1500 -800 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1300 -680 0 0 {name=XIPR VDD=vdd VSS=vss}
N -1500 -680 -1340 -680 {lab=preset}
N -1460 -680 -1460 -220 {lab=preset}
N -1260 -680 -1200 -680 {lab=presetb}
C {lab_pin.sym} -1200 -680 0 1 {name=l_presetb0 sig_type=std_logic lab=presetb}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -1280 -560 0 0 {name=XEN0 VDD=vdd VSS=vss}
N -1460 -580 -1340 -580 {lab=preset}
N -1360 -540 -1340 -540 {lab=icp[0]}
N -1220 -560 -1120 -560 {lab=en0}
C {lab_pin.sym} -1170 -560 0 1 {name=l_en0 sig_type=std_logic lab=en0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1080 -560 0 0 {name=XENB0 VDD=vdd VSS=vss}
N -1040 -560 -1000 -560 {lab=enb0}
C {lab_pin.sym} -1000 -560 0 1 {name=l_enb0 sig_type=std_logic lab=enb0}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -1280 -440 0 0 {name=XEN1 VDD=vdd VSS=vss}
N -1460 -460 -1340 -460 {lab=preset}
N -1360 -420 -1340 -420 {lab=icp[1]}
N -1220 -440 -1120 -440 {lab=en1}
C {lab_pin.sym} -1170 -440 0 1 {name=l_en1 sig_type=std_logic lab=en1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1080 -440 0 0 {name=XENB1 VDD=vdd VSS=vss}
N -1040 -440 -1000 -440 {lab=enb1}
C {lab_pin.sym} -1000 -440 0 1 {name=l_enb1 sig_type=std_logic lab=enb1}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -1280 -320 0 0 {name=XEN2 VDD=vdd VSS=vss}
N -1460 -340 -1340 -340 {lab=preset}
N -1360 -300 -1340 -300 {lab=icp[2]}
N -1220 -320 -1120 -320 {lab=en2}
C {lab_pin.sym} -1170 -320 0 1 {name=l_en2 sig_type=std_logic lab=en2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1080 -320 0 0 {name=XENB2 VDD=vdd VSS=vss}
N -1040 -320 -1000 -320 {lab=enb2}
C {lab_pin.sym} -1000 -320 0 1 {name=l_enb2 sig_type=std_logic lab=enb2}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -1280 -200 0 0 {name=XEN3 VDD=vdd VSS=vss}
N -1460 -220 -1340 -220 {lab=preset}
N -1360 -180 -1340 -180 {lab=icp[3]}
N -1220 -200 -1120 -200 {lab=en3}
C {lab_pin.sym} -1170 -200 0 1 {name=l_en3 sig_type=std_logic lab=en3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1080 -200 0 0 {name=XENB3 VDD=vdd VSS=vss}
N -1040 -200 -1000 -200 {lab=enb3}
C {lab_pin.sym} -1000 -200 0 1 {name=l_enb3 sig_type=std_logic lab=enb3}
T {pmos units MPA* (gate vbp), switches MPS* (gate enb_k) into vqbn; m = 1, 1, 2, 4, 8} -760 -790 0 0 0.3 0.3 {}
T {nmos units MNA* (gate vbn), switches MNS* (gate en_k) from nsum; m = 1, 1, 2, 4, 8} -760 -350 0 0 0.3 0.3 {}
N -720 -700 920 -700 {lab=vdd}
N -720 0 920 0 {lab=vss}
N -780 -580 -100 -580 {lab=vbp}
N -780 -150 -100 -150 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -80 0 0 {name=MNAu w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -740 -150 -740 -80 {lab=vbn}
N -740 -80 -720 -80 {lab=vbn}
N -680 -190 -680 -110 {lab=nau}
C {lab_pin.sym} -680 -125 0 1 {name=l_nau sig_type=std_logic lab=nau}
N -680 -80 -680 -50 {lab=vss}
N -680 -50 -680 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -220 0 0 {name=MNSu w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -220 0 0 {name=l_MNSu_g sig_type=std_logic lab=presetb}
C {lab_pin.sym} -680 -220 0 1 {name=l_MNSu_b sig_type=std_logic lab=vss}
N -680 -250 -520 -250 {lab=nsum}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -640 0 0 {name=MPAu w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -680 -670 -680 -700 {lab=vdd}
N -740 -580 -740 -640 {lab=vbp}
N -740 -640 -720 -640 {lab=vbp}
N -680 -670 -680 -640 {lab=vdd}
N -680 -610 -680 -550 {lab=pau}
C {lab_pin.sym} -680 -595 0 1 {name=l_pau sig_type=std_logic lab=pau}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -520 0 0 {name=MPSu w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -520 0 0 {name=l_MPSu_g sig_type=std_logic lab=preset}
C {lab_pin.sym} -680 -520 0 1 {name=l_MPSu_b sig_type=std_logic lab=vdd}
N -680 -490 -520 -490 {lab=vqbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -80 0 0 {name=MNA0 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 -150 -580 -80 {lab=vbn}
N -580 -80 -560 -80 {lab=vbn}
N -520 -190 -520 -110 {lab=na0}
C {lab_pin.sym} -520 -125 0 1 {name=l_na0 sig_type=std_logic lab=na0}
N -520 -80 -520 -50 {lab=vss}
N -520 -50 -520 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -220 0 0 {name=MNS0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -220 0 0 {name=l_MNS0_g sig_type=std_logic lab=en0}
C {lab_pin.sym} -520 -220 0 1 {name=l_MNS0_b sig_type=std_logic lab=vss}
N -520 -250 -360 -250 {lab=nsum}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -640 0 0 {name=MPA0 w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -520 -670 -520 -700 {lab=vdd}
N -580 -580 -580 -640 {lab=vbp}
N -580 -640 -560 -640 {lab=vbp}
N -520 -670 -520 -640 {lab=vdd}
N -520 -610 -520 -550 {lab=pa0}
C {lab_pin.sym} -520 -595 0 1 {name=l_pa0 sig_type=std_logic lab=pa0}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -520 0 0 {name=MPS0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -520 0 0 {name=l_MPS0_g sig_type=std_logic lab=enb0}
C {lab_pin.sym} -520 -520 0 1 {name=l_MPS0_b sig_type=std_logic lab=vdd}
N -520 -490 -360 -490 {lab=vqbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -80 0 0 {name=MNA1 w=8u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N -420 -150 -420 -80 {lab=vbn}
N -420 -80 -400 -80 {lab=vbn}
N -360 -190 -360 -110 {lab=na1}
C {lab_pin.sym} -360 -125 0 1 {name=l_na1 sig_type=std_logic lab=na1}
N -360 -80 -360 -50 {lab=vss}
N -360 -50 -360 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -220 0 0 {name=MNS1 w=2u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 -220 0 0 {name=l_MNS1_g sig_type=std_logic lab=en1}
C {lab_pin.sym} -360 -220 0 1 {name=l_MNS1_b sig_type=std_logic lab=vss}
N -360 -250 -200 -250 {lab=nsum}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -640 0 0 {name=MPA1 w=16u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N -360 -670 -360 -700 {lab=vdd}
N -420 -580 -420 -640 {lab=vbp}
N -420 -640 -400 -640 {lab=vbp}
N -360 -670 -360 -640 {lab=vdd}
N -360 -610 -360 -550 {lab=pa1}
C {lab_pin.sym} -360 -595 0 1 {name=l_pa1 sig_type=std_logic lab=pa1}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -520 0 0 {name=MPS1 w=4u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -520 0 0 {name=l_MPS1_g sig_type=std_logic lab=enb1}
C {lab_pin.sym} -360 -520 0 1 {name=l_MPS1_b sig_type=std_logic lab=vdd}
N -360 -490 -200 -490 {lab=vqbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -80 0 0 {name=MNA2 w=8u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N -260 -150 -260 -80 {lab=vbn}
N -260 -80 -240 -80 {lab=vbn}
N -200 -190 -200 -110 {lab=na2}
C {lab_pin.sym} -200 -125 0 1 {name=l_na2 sig_type=std_logic lab=na2}
N -200 -80 -200 -50 {lab=vss}
N -200 -50 -200 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -220 0 0 {name=MNS2 w=2u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -220 0 0 {name=l_MNS2_g sig_type=std_logic lab=en2}
C {lab_pin.sym} -200 -220 0 1 {name=l_MNS2_b sig_type=std_logic lab=vss}
N -200 -250 -40 -250 {lab=nsum}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -640 0 0 {name=MPA2 w=16u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N -200 -670 -200 -700 {lab=vdd}
N -260 -580 -260 -640 {lab=vbp}
N -260 -640 -240 -640 {lab=vbp}
N -200 -670 -200 -640 {lab=vdd}
N -200 -610 -200 -550 {lab=pa2}
C {lab_pin.sym} -200 -595 0 1 {name=l_pa2 sig_type=std_logic lab=pa2}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -520 0 0 {name=MPS2 w=4u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -520 0 0 {name=l_MPS2_g sig_type=std_logic lab=enb2}
C {lab_pin.sym} -200 -520 0 1 {name=l_MPS2_b sig_type=std_logic lab=vdd}
N -200 -490 -40 -490 {lab=vqbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -80 0 0 {name=MNA3 w=8u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N -100 -150 -100 -80 {lab=vbn}
N -100 -80 -80 -80 {lab=vbn}
N -40 -190 -40 -110 {lab=na3}
C {lab_pin.sym} -40 -125 0 1 {name=l_na3 sig_type=std_logic lab=na3}
N -40 -80 -40 -50 {lab=vss}
N -40 -50 -40 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -220 0 0 {name=MNS3 w=2u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -220 0 0 {name=l_MNS3_g sig_type=std_logic lab=en3}
C {lab_pin.sym} -40 -220 0 1 {name=l_MNS3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -640 0 0 {name=MPA3 w=16u l=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N -40 -670 -40 -700 {lab=vdd}
N -100 -580 -100 -640 {lab=vbp}
N -100 -640 -80 -640 {lab=vbp}
N -40 -670 -40 -640 {lab=vdd}
N -40 -610 -40 -550 {lab=pa3}
C {lab_pin.sym} -40 -595 0 1 {name=l_pa3 sig_type=std_logic lab=pa3}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -520 0 0 {name=MPS3 w=4u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -520 0 0 {name=l_MPS3_g sig_type=std_logic lab=enb3}
C {lab_pin.sym} -40 -520 0 1 {name=l_MPS3_b sig_type=std_logic lab=vdd}
N -40 -490 -40 -420 {lab=vqbn}
C {lab_pin.sym} -40 -450 0 1 {name=l_vqbn0 sig_type=std_logic lab=vqbn}
N -40 -420 780 -420 {lab=vqbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -600 0 0 {name=MCP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -630 460 -700 {lab=vdd}
N 460 -630 460 -600 {lab=vdd}
C {lab_pin.sym} 420 -600 0 0 {name=l_MCP_g sig_type=std_logic lab=presetb}
N 460 -570 460 -520 {lab=vqbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MCN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -330 420 -420 {lab=vqbn}
C {lab_pin.sym} 380 -300 0 0 {name=l_MCN_g sig_type=std_logic lab=preset}
N 420 -300 420 -270 {lab=vss}
N 420 -270 420 0 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -600 2 0 {name=CDP model=cap_cmim w=20u l=20u m=16 spiceprefix=X}
N 600 -630 600 -700 {lab=vdd}
N 600 -570 600 -520 {lab=vqbp}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=CDN model=cap_cmim w=20u l=20u m=16 spiceprefix=X}
N 500 -330 500 -420 {lab=vqbn}
N 500 -270 500 0 {lab=vss}
T {PFD line loads: dummy gates and caps, so that up, upb, dn and dnb carry the same load and switch alike} -760 100 0 0 0.3 0.3 {}
N -760 260 -360 260 {lab=up}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=MDUP w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -640 260 -640 200 {lab=up}
N -640 200 -620 200 {lab=up}
N -580 170 -580 200 {lab=vdd}
N -580 200 -580 230 {lab=vdd}
N -580 170 -580 140 {lab=vdd}
C {lab_pin.sym} -580 140 0 1 {name=l_MDUP sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 320 0 0 {name=MDUN w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 260 -520 320 {lab=up}
N -520 320 -500 320 {lab=up}
N -460 290 -460 320 {lab=vss}
N -460 320 -460 350 {lab=vss}
N -460 350 -460 380 {lab=vss}
C {lab_pin.sym} -460 380 0 1 {name=l_MDUN sig_type=std_logic lab=vss}
N -760 860 -240 860 {lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 920 0 0 {name=MDDN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 860 -520 920 {lab=dnb}
N -520 920 -500 920 {lab=dnb}
N -460 890 -460 920 {lab=vss}
N -460 920 -460 950 {lab=vss}
N -460 950 -460 980 {lab=vss}
C {lab_pin.sym} -460 980 0 1 {name=l_MDDN sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 800 0 0 {name=MDDP w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -640 860 -640 800 {lab=dnb}
N -640 800 -620 800 {lab=dnb}
N -580 770 -580 800 {lab=vdd}
N -580 800 -580 830 {lab=vdd}
N -580 770 -580 740 {lab=vdd}
C {lab_pin.sym} -580 740 0 1 {name=l_MDDP sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 720 -490 0 0 {name=CKP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -460 0 1 {name=l_CKP sig_type=std_logic lab=upb}
C {sg13g2_pr/cap_cmim.sym} 780 -190 0 0 {name=CKN model=cap_cmim w=5.56u l=5.56u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -160 0 1 {name=l_CKN sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cmim.sym} -480 590 2 0 {name=CKND model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
N -480 620 -480 680 {lab=vss}
C {lab_pin.sym} -480 680 0 1 {name=l_CKND sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -360 290 2 0 {name=CKU model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
N -360 320 -360 380 {lab=vss}
C {lab_pin.sym} -360 380 0 1 {name=l_CKU sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -240 890 2 0 {name=CKDB model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
N -240 920 -240 980 {lab=vss}
C {lab_pin.sym} -240 980 0 1 {name=l_CKDB sig_type=std_logic lab=vss}
N -760 560 -480 560 {lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 620 0 0 {name=MDXD w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -640 560 -640 620 {lab=dn}
N -640 620 -620 620 {lab=dn}
N -580 590 -580 620 {lab=vss}
N -580 620 -580 650 {lab=vss}
N -580 650 -580 680 {lab=vss}
C {lab_pin.sym} -580 680 0 1 {name=l_MDXD sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 920 0 0 {name=MDXB w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -400 860 -400 920 {lab=dnb}
N -400 920 -380 920 {lab=dnb}
N -340 890 -340 920 {lab=vss}
N -340 920 -340 950 {lab=vss}
N -340 950 -340 980 {lab=vss}
C {lab_pin.sym} -340 980 0 1 {name=l_MDXB sig_type=std_logic lab=vss}
T {up: MDUP, MDUN, CKU (as MSP, MRN, CKP on upb)} -300 250 0 0 0.25 0.25 {}
T {upb: MSP, MRN (output branch), CKP (on vqbp)} -700 430 0 0 0.25 0.25 {}
T {dn: MDXD, CKND here; MSN, MRP, CKN (on vqbn)} -440 550 0 0 0.25 0.25 {}
T {dnb: MDDP, MDDN, MDXB, CKDB} -180 850 0 0 0.25 0.25 {}
T {preset: MTN/MTP tie out to vmid} 1200 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -360 0 0 {name=MTN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -360 0 0 {name=l_MTN_g sig_type=std_logic lab=preset}
C {lab_pin.sym} 1260 -360 0 1 {name=l_MTN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -360 2 0 {name=MTP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -360 0 1 {name=l_MTP_g sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1460 -360 0 0 {name=l_MTP_b sig_type=std_logic lab=vdd}
N 1260 -390 1460 -390 {lab=out}
N 1360 -390 1360 -440 {lab=out}
N 1260 -330 1460 -330 {lab=vmid}
N 1360 -330 1360 -280 {lab=vmid}
N 1240 -280 1360 -280 {lab=vmid}
T {vqbp replica: MQPS (= MSP), MQP (= MOP, diode), MNCU (units' cascode)} 160 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 1 {name=MQPS w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -670 280 -700 {lab=vdd}
C {lab_pin.sym} 320 -640 0 1 {name=l_MQPS_g sig_type=std_logic lab=vss}
N 280 -670 280 -640 {lab=vdd}
N 280 -610 280 -550 {lab=qps}
C {lab_pin.sym} 280 -580 0 0 {name=l_qps sig_type=std_logic lab=qps}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -520 0 1 {name=MQP w=64u l=0.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -520 0 0 {name=l_MQP_b sig_type=std_logic lab=vdd}
N 320 -520 720 -520 {lab=vqbp}
N 720 -520 880 -520 {lab=vqbp}
C {lab_pin.sym} 500 -520 0 1 {name=l_vqbp sig_type=std_logic lab=vqbp}
N 280 -490 280 -390 {lab=vqbp}
N 280 -460 340 -460 {lab=vqbp}
N 340 -460 340 -520 {lab=vqbp}
T {output branch, vdd to vss} 840 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -640 0 0 {name=MSP w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -670 920 -700 {lab=vdd}
C {lab_pin.sym} 880 -640 0 0 {name=l_MSP_g sig_type=std_logic lab=upb}
N 920 -670 920 -640 {lab=vdd}
N 920 -610 920 -550 {lab=pcs}
N 920 -580 1120 -580 {lab=pcs}
C {lab_pin.sym} 1000 -580 0 0 {name=l_pcs sig_type=std_logic lab=pcs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -550 0 0 {name=MRN w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -550 0 0 {name=l_MRN_g sig_type=std_logic lab=upb}
N 1120 -550 1120 -520 {lab=vss}
N 1120 -520 1120 -490 {lab=vss}
C {lab_pin.sym} 1120 -490 0 1 {name=l_MRN_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -520 0 0 {name=MOP w=64u l=0.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -520 0 1 {name=l_MOP_b sig_type=std_logic lab=vdd}
N 920 -490 920 -390 {lab=out}
N 920 -440 1560 -440 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -360 0 0 {name=MONC w=32u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -360 0 1 {name=l_MONC_b sig_type=std_logic lab=vss}
N 920 -330 920 -250 {lab=xn}
C {lab_pin.sym} 920 -290 0 1 {name=l_xn sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -220 0 0 {name=MON w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -220 0 1 {name=l_MON_b sig_type=std_logic lab=vss}
N 920 -190 920 -110 {lab=ncs}
N 920 -150 1120 -150 {lab=ncs}
C {lab_pin.sym} 1000 -150 0 0 {name=l_ncs sig_type=std_logic lab=ncs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -180 0 0 {name=MRP w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -180 0 0 {name=l_MRP_g sig_type=std_logic lab=dn}
N 1120 -210 1120 -180 {lab=vdd}
N 1120 -210 1120 -240 {lab=vdd}
C {lab_pin.sym} 1120 -240 0 1 {name=l_MRP_s sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=MSN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -80 0 0 {name=l_MSN_g sig_type=std_logic lab=dn}
N 920 -80 920 -50 {lab=vss}
N 920 -50 920 0 {lab=vss}
T {vqbn replica} 470 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -360 0 1 {name=MQNC w=32u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -390 640 -420 {lab=vqbn}
C {lab_pin.sym} 640 -360 0 0 {name=l_MQNC_b sig_type=std_logic lab=vss}
N 680 -360 880 -360 {lab=vcn}
C {lab_pin.sym} 720 -360 0 0 {name=l_vcn0 sig_type=std_logic lab=vcn}
N 640 -330 640 -250 {lab=yn}
C {lab_pin.sym} 640 -290 0 0 {name=l_yn sig_type=std_logic lab=yn}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -220 0 1 {name=MQN w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -220 0 0 {name=l_MQN_b sig_type=std_logic lab=vss}
N 680 -220 880 -220 {lab=vqbn}
N 780 -420 780 -220 {lab=vqbn}
N 640 -190 640 -110 {lab=qns}
C {lab_pin.sym} 640 -150 0 0 {name=l_qns sig_type=std_logic lab=qns}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -80 0 1 {name=MQNS w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -80 0 1 {name=l_MQNS_g sig_type=std_logic lab=vdd}
N 640 -80 640 -50 {lab=vss}
N 640 -50 640 0 {lab=vss}
T {cascode biases: vcn (gates of MONC, MQNC), vcu (gate of MNCU)} 340 100 0 0 0.3 0.3 {}
N 340 140 640 140 {lab=vdd}
C {lab_pin.sym} 340 140 0 0 {name=l_cb_vdd sig_type=std_logic lab=vdd}
N 340 480 640 480 {lab=vss}
C {lab_pin.sym} 340 480 0 0 {name=l_cb_vss sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MBNU w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 170 420 140 {lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l_MBNU_g sig_type=std_logic lab=vbp}
N 420 170 420 200 {lab=vdd}
N 420 230 420 290 {lab=vcn}
N 420 260 360 260 {lab=vcn}
N 360 260 360 320 {lab=vcn}
N 360 320 380 320 {lab=vcn}
C {lab_pin.sym} 360 260 0 0 {name=l_vcn1 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MBN w=0.75u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 320 420 350 {lab=vss}
N 420 350 420 480 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MBUU w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 170 620 140 {lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l_MBUU_g sig_type=std_logic lab=vbp}
N 620 170 620 200 {lab=vdd}
N 620 230 620 290 {lab=vcu}
N 620 260 560 260 {lab=vcu}
N 560 260 560 320 {lab=vcu}
N 560 320 580 320 {lab=vcu}
C {lab_pin.sym} 560 260 0 0 {name=l_vcu1 sig_type=std_logic lab=vcu}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MBU2 w=6u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l_MBU2_b sig_type=std_logic lab=vss}
N 620 350 620 390 {lab=bu1}
N 620 370 560 370 {lab=bu1}
N 560 370 560 420 {lab=bu1}
N 560 420 580 420 {lab=bu1}
C {lab_pin.sym} 560 370 0 0 {name=l_bu1 sig_type=std_logic lab=bu1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MBU1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 420 620 450 {lab=vss}
N 620 450 620 480 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -360 0 0 {name=MNCU w=32u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -360 0 0 {name=l_MNCU_g sig_type=std_logic lab=vcu}
C {lab_pin.sym} 280 -360 0 1 {name=l_MNCU_b sig_type=std_logic lab=vss}
N 280 -330 280 -250 {lab=nsum}
N 280 -250 -40 -250 {lab=nsum}
C {lab_pin.sym} 120 -250 0 0 {name=l_nsum sig_type=std_logic lab=nsum}
