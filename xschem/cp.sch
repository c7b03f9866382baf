v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: leaf cell; this xschem schematic is its source

Charge-removal charge pump (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section V.B, Type B) with a current multiplier (Section V.A).
Output branch (drawn upright, right of the replicas): vdd - MSP (switch, gate upb) - pcs - MOP (current
source, gate vqbp) - out - MONC (cascode, gate vcn) - xn - MON (current sink, gate vqbn) - ncs - MSN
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
Replicas (left of the output branch, each beside the device it mirrors): vqbp from the diode MQP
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
sample 9), against the row's 30 ps; every sample's filter input within 7.2 mV of its hold (runs
/work/runs/w25-cp2/spe/now/CORNER_sN, 41 to 129 s each). Without mismatch at the other temperature
ends: typical -40 C +1.82 ps, typical 105 C -6.69 ps, slow -40 C +5.95 ps, fast 105 C -7.34 ps (runs
/work/runs/w25-cp2/spe/now/CORNER_TT). With the former detector of kit flops the same pump gave
typical -12.97 to +4.01, slow -16.83 to +8.16, fast -9.07 to +3.63 ps (worst sample 6 each; runs
/work/runs/w25-cp/spe/CORNER_sN; sample numbers do not pair across detectors, as the detector's device
count changes every later device's mismatch draw); before this pump's redesign +6.9 to +23.9 ps
(slow, sample 8, the sign-off run of commit 21e6b38). The figures of this paragraph so far come from
before the cell was drawn (CKND 1.35u, a 5 fF estimated wire load on out). With CKND 2u and no wire
load (transistors, schematic; the same bench through signoff sim, runs /work/runs/w6-cp/spe_sch_slow
and spe_sch_fast): slow -23.93 to +18.07 ps, fast -12.46 to +8.25 ps (worst sample 9 each); without
mismatch, vtlo / vmid / vthi: slow +2.26 / -1.87 / -4.22 ps, fast -0.79 / -2.18 / -2.50 ps (runs
/work/runs/w6-cp/nom/sch_CORNER).
Layout: layout/cp.tcl (Magic; signoff/cp.toml's drc, lvs and pex pass; 33874 um2). On the netlist
signoff extracts from it (extracted layout, capacitance only: 1399 fF of wiring, out 41, pcs 28, ncs 20,
xn 11 fF; 213 PSP instances, one a finger, against the schematic's 82) the same bench gave slow
-25.36 to +9.50 ps (worst sample 9), fast -10.17 to +12.95 ps (worst sample 2), every sample ran
(runs /work/runs/w6-cp/spe3_ext_CORNER); without mismatch slow -3.13 / -5.76 / -7.58 ps, fast +0.18 /
+0.77 / +2.99 ps (runs
/work/runs/w6-cp/nom4/ext_CORNER). Fast sample 9's filter input opened its window 8.0 mV off the hold
at vthi, at the bench's limit (on the schematic 6.7 mV): xn's wiring costs the start pulse charge, and
two earlier placements with more of it stopped there (notes/cp-layout-static-phase-error.md). pump_dc
on the extracted layout gives the table above to the digits shown at every corner and temperature
(run /work/runs/w6-cp/so_full3).
The pump_dc table above comes from design runs on this schematic's netlist at each corner at -40 and
105 C, rerun with the bias cell as drawn, the same figures to the digits shown (runs
/work/runs/w25-cp/pdc/now/CORNER.TEMP).
With the bias cell (transistors, schematic; the bias cell as drawn, its outputs into the pump's bias pins;
up or dn held on, or both off for the idle leak, the output held at 0.35, 0.6 and 0.85 V; run
/work/runs/w25-cp/sat/now, script satleak.py there): pump current at icp 3, 0.6 V (mean of up and down),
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
(MBNU and MBUU, 25 uA each).} -800 -2400 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_up lab=up}
C {ipin.sym} -800 -760 0 0 {name=p_upb lab=upb}
C {ipin.sym} -800 -720 0 0 {name=p_dn lab=dn}
C {ipin.sym} -800 -680 0 0 {name=p_dnb lab=dnb}
C {ipin.sym} -800 -640 0 0 {name=p_icp_3_ lab=icp[3]}
C {ipin.sym} -800 -600 0 0 {name=p_icp_2_ lab=icp[2]}
C {ipin.sym} -800 -560 0 0 {name=p_icp_1_ lab=icp[1]}
C {ipin.sym} -800 -520 0 0 {name=p_icp_0_ lab=icp[0]}
C {ipin.sym} -800 -480 0 0 {name=p_preset lab=preset}
C {ipin.sym} -800 -440 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -800 -400 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -800 -360 0 0 {name=p_vmid lab=vmid}
C {opin.sym} -800 -320 0 0 {name=p_out lab=out}
C {iopin.sym} -800 -280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -240 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -800 0 0 {name=XIPR VDD=vdd VSS=vss}
C {lab_pin.sym} -440 -800 0 0 {name=l_XIPR_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} -360 -800 0 0 {name=l_XIPR_1 sig_type=std_logic lab=presetb}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -160 -800 0 0 {name=XEN0 VDD=vdd VSS=vss}
C {lab_pin.sym} -220 -820 0 0 {name=l_XEN0_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} -220 -780 0 0 {name=l_XEN0_1 sig_type=std_logic lab=icp[0]}
C {lab_pin.sym} -100 -800 0 0 {name=l_XEN0_2 sig_type=std_logic lab=en0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 80 -800 0 0 {name=XENB0 VDD=vdd VSS=vss}
C {lab_pin.sym} 40 -800 0 0 {name=l_XENB0_0 sig_type=std_logic lab=en0}
C {lab_pin.sym} 120 -800 0 0 {name=l_XENB0_1 sig_type=std_logic lab=enb0}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 320 -800 0 0 {name=XEN1 VDD=vdd VSS=vss}
C {lab_pin.sym} 260 -820 0 0 {name=l_XEN1_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} 260 -780 0 0 {name=l_XEN1_1 sig_type=std_logic lab=icp[1]}
C {lab_pin.sym} 380 -800 0 0 {name=l_XEN1_2 sig_type=std_logic lab=en1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 -800 0 0 {name=XENB1 VDD=vdd VSS=vss}
C {lab_pin.sym} 520 -800 0 0 {name=l_XENB1_0 sig_type=std_logic lab=en1}
C {lab_pin.sym} 600 -800 0 0 {name=l_XENB1_1 sig_type=std_logic lab=enb1}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 800 -800 0 0 {name=XEN2 VDD=vdd VSS=vss}
C {lab_pin.sym} 740 -820 0 0 {name=l_XEN2_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} 740 -780 0 0 {name=l_XEN2_1 sig_type=std_logic lab=icp[2]}
C {lab_pin.sym} 860 -800 0 0 {name=l_XEN2_2 sig_type=std_logic lab=en2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 -800 0 0 {name=XENB2 VDD=vdd VSS=vss}
C {lab_pin.sym} 1000 -800 0 0 {name=l_XENB2_0 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1080 -800 0 0 {name=l_XENB2_1 sig_type=std_logic lab=enb2}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1280 -800 0 0 {name=XEN3 VDD=vdd VSS=vss}
C {lab_pin.sym} 1220 -820 0 0 {name=l_XEN3_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1220 -780 0 0 {name=l_XEN3_1 sig_type=std_logic lab=icp[3]}
C {lab_pin.sym} 1340 -800 0 0 {name=l_XEN3_2 sig_type=std_logic lab=en3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -600 0 0 {name=XENB3 VDD=vdd VSS=vss}
C {lab_pin.sym} -440 -600 0 0 {name=l_XENB3_0 sig_type=std_logic lab=en3}
C {lab_pin.sym} -360 -600 0 0 {name=l_XENB3_1 sig_type=std_logic lab=enb3}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -600 0 0 {name=MNAu w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -630 0 0 {name=l_MNAu_0 sig_type=std_logic lab=nau}
C {lab_pin.sym} -180 -600 0 0 {name=l_MNAu_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -140 -570 0 0 {name=l_MNAu_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -600 0 0 {name=l_MNAu_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -600 0 0 {name=MNSu w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l_MNSu_0 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 60 -600 0 0 {name=l_MNSu_1 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 100 -570 0 0 {name=l_MNSu_2 sig_type=std_logic lab=nau}
C {lab_pin.sym} 100 -600 0 0 {name=l_MNSu_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -600 0 0 {name=MPAu w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -570 0 0 {name=l_MPAu_0 sig_type=std_logic lab=pau}
C {lab_pin.sym} 300 -600 0 0 {name=l_MPAu_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -630 0 0 {name=l_MPAu_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -600 0 0 {name=l_MPAu_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=MPSu w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -570 0 0 {name=l_MPSu_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 540 -600 0 0 {name=l_MPSu_1 sig_type=std_logic lab=preset}
C {lab_pin.sym} 580 -630 0 0 {name=l_MPSu_2 sig_type=std_logic lab=pau}
C {lab_pin.sym} 580 -600 0 0 {name=l_MPSu_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MNA0 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l_MNA0_0 sig_type=std_logic lab=na0}
C {lab_pin.sym} 780 -600 0 0 {name=l_MNA0_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -570 0 0 {name=l_MNA0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -600 0 0 {name=l_MNA0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -600 0 0 {name=MNS0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 0 {name=l_MNS0_0 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1020 -600 0 0 {name=l_MNS0_1 sig_type=std_logic lab=en0}
C {lab_pin.sym} 1060 -570 0 0 {name=l_MNS0_2 sig_type=std_logic lab=na0}
C {lab_pin.sym} 1060 -600 0 0 {name=l_MNS0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -600 0 0 {name=MPA0 w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -570 0 0 {name=l_MPA0_0 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 1260 -600 0 0 {name=l_MPA0_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -630 0 0 {name=l_MPA0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -600 0 0 {name=l_MPA0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MPS0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l_MPS0_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} -420 -400 0 0 {name=l_MPS0_1 sig_type=std_logic lab=enb0}
C {lab_pin.sym} -380 -430 0 0 {name=l_MPS0_2 sig_type=std_logic lab=pa0}
C {lab_pin.sym} -380 -400 0 0 {name=l_MPS0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -400 0 0 {name=MNA1 w=8u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -430 0 0 {name=l_MNA1_0 sig_type=std_logic lab=na1}
C {lab_pin.sym} -180 -400 0 0 {name=l_MNA1_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -140 -370 0 0 {name=l_MNA1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -400 0 0 {name=l_MNA1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -400 0 0 {name=MNS1 w=2u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=l_MNS1_0 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 60 -400 0 0 {name=l_MNS1_1 sig_type=std_logic lab=en1}
C {lab_pin.sym} 100 -370 0 0 {name=l_MNS1_2 sig_type=std_logic lab=na1}
C {lab_pin.sym} 100 -400 0 0 {name=l_MNS1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MPA1 w=16u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -370 0 0 {name=l_MPA1_0 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 300 -400 0 0 {name=l_MPA1_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -430 0 0 {name=l_MPA1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -400 0 0 {name=l_MPA1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=MPS1 w=4u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -370 0 0 {name=l_MPS1_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 540 -400 0 0 {name=l_MPS1_1 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 580 -430 0 0 {name=l_MPS1_2 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 580 -400 0 0 {name=l_MPS1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MNA2 w=8u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l_MNA2_0 sig_type=std_logic lab=na2}
C {lab_pin.sym} 780 -400 0 0 {name=l_MNA2_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -370 0 0 {name=l_MNA2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l_MNA2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MNS2 w=2u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l_MNS2_0 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1020 -400 0 0 {name=l_MNS2_1 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1060 -370 0 0 {name=l_MNS2_2 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1060 -400 0 0 {name=l_MNS2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 0 {name=MPA2 w=16u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -370 0 0 {name=l_MPA2_0 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1260 -400 0 0 {name=l_MPA2_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -430 0 0 {name=l_MPA2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -400 0 0 {name=l_MPA2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MPS2 w=4u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l_MPS2_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} -420 -200 0 0 {name=l_MPS2_1 sig_type=std_logic lab=enb2}
C {lab_pin.sym} -380 -230 0 0 {name=l_MPS2_2 sig_type=std_logic lab=pa2}
C {lab_pin.sym} -380 -200 0 0 {name=l_MPS2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=MNA3 w=8u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -230 0 0 {name=l_MNA3_0 sig_type=std_logic lab=na3}
C {lab_pin.sym} -180 -200 0 0 {name=l_MNA3_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -140 -170 0 0 {name=l_MNA3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -200 0 0 {name=l_MNA3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -200 0 0 {name=MNS3 w=2u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l_MNS3_0 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 60 -200 0 0 {name=l_MNS3_1 sig_type=std_logic lab=en3}
C {lab_pin.sym} 100 -170 0 0 {name=l_MNS3_2 sig_type=std_logic lab=na3}
C {lab_pin.sym} 100 -200 0 0 {name=l_MNS3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=MPA3 w=16u l=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l_MPA3_0 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 300 -200 0 0 {name=l_MPA3_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -230 0 0 {name=l_MPA3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l_MPA3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MPS3 w=4u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 0 {name=l_MPS3_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 540 -200 0 0 {name=l_MPS3_1 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 580 -230 0 0 {name=l_MPS3_2 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 580 -200 0 0 {name=l_MPS3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 0 0 0 {name=MCP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 30 0 0 {name=l_MCP_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} -180 0 0 0 {name=l_MCP_1 sig_type=std_logic lab=presetb}
C {lab_pin.sym} -140 -30 0 0 {name=l_MCP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 0 0 0 {name=l_MCP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MCN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l_MCN_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 60 0 0 0 {name=l_MCN_1 sig_type=std_logic lab=preset}
C {lab_pin.sym} 100 30 0 0 {name=l_MCN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 0 0 0 {name=l_MCN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CDP model=cap_cmim w=20u l=20u m=16 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_CDP_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l_CDP_1 sig_type=std_logic lab=vqbp}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CDN model=cap_cmim w=20u l=20u m=16 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l_CDN_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 560 30 0 0 {name=l_CDN_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MDUP w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l_MDUP_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l_MDUP_1 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 170 0 0 {name=l_MDUP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l_MDUP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MDUN w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 0 {name=l_MDUN_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l_MDUN_1 sig_type=std_logic lab=up}
C {lab_pin.sym} 580 230 0 0 {name=l_MDUN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l_MDUN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MDDN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l_MDDN_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l_MDDN_1 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 820 230 0 0 {name=l_MDDN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l_MDDN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MDDP w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l_MDDP_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l_MDDP_1 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1060 170 0 0 {name=l_MDDP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l_MDDP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1280 200 0 0 {name=CKP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l_CKP_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 1280 230 0 0 {name=l_CKP_1 sig_type=std_logic lab=upb}
C {sg13g2_pr/cap_cmim.sym} -400 400 0 0 {name=CKN model=cap_cmim w=5.56u l=5.56u m=1 spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l_CKN_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} -400 430 0 0 {name=l_CKN_1 sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cmim.sym} -160 400 0 0 {name=CKND model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} -160 370 0 0 {name=l_CKND_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 430 0 0 {name=l_CKND_1 sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cmim.sym} 80 400 0 0 {name=CKU model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 80 370 0 0 {name=l_CKU_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 430 0 0 {name=l_CKU_1 sig_type=std_logic lab=up}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=CKDB model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l_CKDB_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 430 0 0 {name=l_CKDB_1 sig_type=std_logic lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MDXD w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l_MDXD_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l_MDXD_1 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 430 0 0 {name=l_MDXD_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l_MDXD_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MDXB w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l_MDXB_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l_MDXB_1 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 820 430 0 0 {name=l_MDXB_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l_MDXB_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MTN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l_MTN_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 400 0 0 {name=l_MTN_1 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1060 430 0 0 {name=l_MTN_2 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1060 400 0 0 {name=l_MTN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MTP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l_MTP_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 400 0 0 {name=l_MTP_1 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1300 370 0 0 {name=l_MTP_2 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1300 400 0 0 {name=l_MTP_3 sig_type=std_logic lab=vdd}
T {output branch (right) and its replicas (left)} 1640 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MQPS w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l_MQPS_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -500 0 0 {name=l_MQPS_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -500 0 1 {name=l_MQPS_b sig_type=std_logic lab=vdd}
N 1720 -470 1720 -430 {lab=qps}
C {lab_pin.sym} 1720 -450 0 1 {name=l_qps sig_type=std_logic lab=qps}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=MQP w=64u l=0.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -400 0 1 {name=l_MQP_b sig_type=std_logic lab=vdd}
N 1720 -370 1720 -340 {lab=vqbp}
N 1720 -340 1660 -340 {lab=vqbp}
N 1660 -340 1660 -400 {lab=vqbp}
N 1660 -400 1680 -400 {lab=vqbp}
C {lab_pin.sym} 1720 -340 0 1 {name=l_MQP_d sig_type=std_logic lab=vqbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MSP w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l_MSP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -500 0 0 {name=l_MSP_g sig_type=std_logic lab=upb}
C {lab_pin.sym} 2020 -500 0 1 {name=l_MSP_b sig_type=std_logic lab=vdd}
N 2020 -470 2020 -450 {lab=pcs}
N 2020 -450 2020 -430 {lab=pcs}
N 2020 -450 2220 -450 {lab=pcs}
C {lab_pin.sym} 2220 -450 0 1 {name=l_pcs sig_type=std_logic lab=pcs}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -420 0 0 {name=MRN w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -420 0 0 {name=l_MRN_g sig_type=std_logic lab=upb}
C {lab_pin.sym} 2220 -420 0 1 {name=l_MRN_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -390 0 1 {name=l_MRN_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MOP w=64u l=0.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l_MOP_g sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 2020 -400 0 1 {name=l_MOP_b sig_type=std_logic lab=vdd}
N 2020 -370 2020 -300 {lab=out}
N 2020 -300 2020 -230 {lab=out}
C {lab_pin.sym} 2020 -300 0 1 {name=l_out sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MONC w=32u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l_MONC_g sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2020 -200 0 1 {name=l_MONC_b sig_type=std_logic lab=vss}
N 2020 -170 2020 -130 {lab=xn}
C {lab_pin.sym} 2020 -150 0 1 {name=l_xn sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MON w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l_MON_g sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 2020 -100 0 1 {name=l_MON_b sig_type=std_logic lab=vss}
N 2020 -70 2020 -50 {lab=ncs}
N 2020 -50 2020 -30 {lab=ncs}
N 2020 -50 2220 -50 {lab=ncs}
C {lab_pin.sym} 2220 -50 0 1 {name=l_ncs sig_type=std_logic lab=ncs}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -80 0 0 {name=MRP w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -80 0 0 {name=l_MRP_g sig_type=std_logic lab=dn}
C {lab_pin.sym} 2220 -80 0 1 {name=l_MRP_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -110 0 1 {name=l_MRP_s sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l_MSN_g sig_type=std_logic lab=dn}
C {lab_pin.sym} 2020 0 0 1 {name=l_MSN_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 30 0 1 {name=l_MSN_s sig_type=std_logic lab=vss}
N 1720 -260 1660 -260 {lab=vqbn}
N 1660 -260 1660 -100 {lab=vqbn}
N 1660 -100 1680 -100 {lab=vqbn}
N 1720 -260 1720 -230 {lab=vqbn}
C {lab_pin.sym} 1720 -260 0 1 {name=l_MQNC_d sig_type=std_logic lab=vqbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MQNC w=32u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l_MQNC_g sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1720 -200 0 1 {name=l_MQNC_b sig_type=std_logic lab=vss}
N 1720 -170 1720 -130 {lab=yn}
C {lab_pin.sym} 1720 -150 0 1 {name=l_yn sig_type=std_logic lab=yn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MQN w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -100 0 1 {name=l_MQN_b sig_type=std_logic lab=vss}
N 1720 -70 1720 -30 {lab=qns}
C {lab_pin.sym} 1720 -50 0 1 {name=l_qns sig_type=std_logic lab=qns}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MQNS w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l_MQNS_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l_MQNS_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 30 0 1 {name=l_MQNS_s sig_type=std_logic lab=vss}
T {cascode biases (vcn, vcu) and the units' cascode} 2440 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -500 0 0 {name=MBNU w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 1 {name=l_MBNU_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -500 0 0 {name=l_MBNU_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2520 -500 0 1 {name=l_MBNU_b sig_type=std_logic lab=vdd}
N 2520 -470 2520 -450 {lab=vcn}
N 2520 -450 2520 -430 {lab=vcn}
N 2520 -450 2460 -450 {lab=vcn}
N 2460 -450 2460 -400 {lab=vcn}
N 2460 -400 2480 -400 {lab=vcn}
C {lab_pin.sym} 2520 -450 0 1 {name=l_vcn sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -400 0 0 {name=MBN w=0.75u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -400 0 1 {name=l_MBN_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -370 0 1 {name=l_MBN_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -500 0 0 {name=MBUU w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -530 0 1 {name=l_MBUU_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -500 0 0 {name=l_MBUU_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2820 -500 0 1 {name=l_MBUU_b sig_type=std_logic lab=vdd}
N 2820 -470 2820 -450 {lab=vcu}
N 2820 -450 2820 -430 {lab=vcu}
N 2820 -450 2760 -450 {lab=vcu}
N 2760 -450 2760 -400 {lab=vcu}
N 2760 -400 2780 -400 {lab=vcu}
C {lab_pin.sym} 2820 -450 0 1 {name=l_vcu sig_type=std_logic lab=vcu}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=MBU2 w=6u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -400 0 1 {name=l_MBU2_b sig_type=std_logic lab=vss}
N 2820 -370 2820 -350 {lab=bu1}
N 2820 -350 2820 -330 {lab=bu1}
N 2820 -350 2760 -350 {lab=bu1}
N 2760 -350 2760 -300 {lab=bu1}
N 2760 -300 2780 -300 {lab=bu1}
C {lab_pin.sym} 2820 -350 0 1 {name=l_bu1 sig_type=std_logic lab=bu1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MBU1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -300 0 1 {name=l_MBU1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -270 0 1 {name=l_MBU1_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=MNCU w=32u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l_MNCU_d sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 2480 -200 0 0 {name=l_MNCU_g sig_type=std_logic lab=vcu}
C {lab_pin.sym} 2520 -200 0 1 {name=l_MNCU_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -170 0 1 {name=l_MNCU_s sig_type=std_logic lab=nsum}
