# Pump: up and down currents parted by up to 18% over 0.35 to 0.85 V (pump_match)

All figures are transistors (schematic), up and down each held on, the bias inputs made from an ideal
25 uA reference by the bias cell's output mirrors (`python3 benches/pump_dc.py --corner CORNER --temp T
--rundir DIR`, or a design copy of it with the same bias and a finer sweep, not kept in the repository),
at icp 3 and 4, at each corner at -40 and 105 C, on the tree of commit c8a8479, where this note was
written (each variant's netlist through `--cell FILE`).

**Seen:** the row pump_match (at most 10%, at 0.35, 0.6 and 0.85 V) failed everywhere (run base, the
schematic before the redesign): worst +18.0% (fast, -40 C, icp 3, 0.35 V: up 116.4, down 97.1 uA);
typical -40 C icp 3 +14.5 / +0.4 / -13.0%; slow -40 C icp 3 +11.1 / -3.3 / -17.5%; fast 105 C icp 4
+15.0 / +5.0 / -4.3%.

**Cause:** three parts.
1. The sink's output conductance: MON (32u/1u) alone had the output on its drain, and the kit's nmos
   has a low output resistance even when long: the down current rose about 4% a 0.1 V (typical -40 C,
   icp 3: 94.5 uA at 0.35 V to 114.0 uA at 0.85 V). Longer alone does not do it: 96u/4u still rose
   from 99.5 to 111.9 uA (run vt, design copy).
2. The source's: MOP 48u/0.4u fell about 1.8% a 0.1 V (109.3 to 100.1 uA, same conditions).
3. The multiplier's nmos units (8u/2u, gate vbn) sank straight into vqbp, 0.55 V (slow, -40 C) to
   0.75 V (fast, -40 C; run v0, a copy of that netlist) against their diode's vbn, 0.34 to 0.44 V over
   the corners (MNB, the bias cell's): at 0.6 V the up current ran 12.7% high at fast -40 C (112.7 uA at icp 3) and 1.2% low at
   slow -40 C (98.8 uA), which moved the middle of the curve with the corner.

**Tried and left (attempt A, run v7 and spe7_fast_s1):** cascodes on both sides (MOPC and MONC, wide-swing
biased): the DC match came to 2.7% worst, but the pmos cascode's inner node between MOP and MOPC is
drained through MOP into the cleared pcs at every idle and recharged at the next pulse: at the fast
corner, seed 1, the static phase error came to -30.4 ps at vmid (pump bench), against +15.4 ps before.

**Fix (xschem/cp.sch):**
- A cascode MONC (32u/0.5u) between the output and MON, with the wide-swing replica MQNC (32u/0.5u) over
  MQN (32u/1u, now equal to MON) whose gate is taken at MQNC's drain, and a bias vcn from a 25 uA pmos
  unit (MBNU, 16u/2u, gate vbp) into the diode MBN (1.5u/1u): MON and MQN see the same drain voltage and
  the output moves only MONC's drain. The down current now rises 1.2 to 2.3% from 0.35 to 0.85 V.
- MOP and its diode MQP 64u/0.8u (were 48u/0.4u): the up current falls 3.4 to 5.7% from 0.35 to 0.85 V
  (slow -40 C: 99.7 to 94.0 uA at icp 3), not 6 to 10% (run base). 96u/0.8u fell less (worst 5.9% against 6.3%,
  run dc1) but its four-times gate moved the static phase error by about -15 ps (slow, no mismatch, vmid:
  -9.5 ps against +5.9 ps with 48u/0.4u, runs xE1 and xE2); 64u/0.8u gives +0.5 ps there (run xF1) and
  -0.4 ps at fast (xF1f). A larger kick cap instead (CKP 11.6u square with 96u/0.8u) gave -67.5 ps (xF2).
- One nmos cascode MNCU (32u/0.5u) between vqbp and all the units' switches (their drains now on nsum),
  gate vcu from a 25 uA pmos unit (MBUU) into a copy of a unit diode (MBU1, 8u/2u) under MBU2 (6u/0.5u):
  nsum sits at about vbn, so each unit works at its diode's drain voltage at every corner.

**Result (run dcx/64ul08ung8, the netlist of the schematic; pump_dc.py):** worst 6.27% (slow, -40 C,
icp 4, 0.85 V: up 117.0, down 124.6 uA); every value of the 12 conditions at 0.35, 0.6 and 0.85 V lies
from -6.27 to +4.43% (fast, -40 C, icp 3, 0.35 V). The full table is in cp.sch's text.
