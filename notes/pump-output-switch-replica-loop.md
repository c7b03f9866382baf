# Pump: switches next to the output, a replica loop and a switched cascode gate, for the idle leak and the sink's headroom (not solved)

The two failures of notes/pump-cascode-headroom.md and notes/pump-idle-leak.md (the sink's cascode out of
saturation at 0.35 V, a few hundred nA into or out of the output while idle at 0.35 and 0.85 V, 105 C)
were taken up again with the two directions those notes named. Neither is in xschem/cp.sch: the cell is
unchanged. All figures are transistors (schematic netlist copies, not drawn), the bias cell as drawn, from
design runs made on the trees of the commits this note was written on (f9389f1, then 90e03da to a74a2bb;
`git log` of this note), whose scripts and netlist variants are not kept in the repository; the run names
below (sat/..., spe/..., pdc/...) label those runs: `sat/satleak2.py` (operating points: up or dn held on, or both idle, the output
held at 0.35, 0.6, 0.85 V, icp 3 and 4, each corner at -40, 27, 105 C; margin = PSP's vds - vdss; summary
`sat/summ2.py`), and `python3 benches/pump.py --corner CORNER --seed N --cells DIR --rundir DIR` on a
variant's netlists (runs `spe/VARIANT_CORNER_sN`, or `_nom_v0.6` for one
hold at 0.6 V without mismatch). The variants are the netlists `sat/*.spice`. The runs of T0* and A* used
the earlier phase detector; T1 to T4 the merged one (xschem/pfd.sch of the merge, last section).

## Design T: one saturated device in each path, a switch at each of its ends, a replica loop

**Topology tried:** vdd - MSP (upb) - pcs - MOP - y - MSPO (pmos 32u/0.13u, gate upb) - out - MSO (nmos
16u/0.13u, gate dn) - x - MON (32u/1u) - ncs - MSN (16u) - vss, MRN and MRP clearing pcs and ncs as now
(Larsson's charge removal, Section V.B, kept). While idle, 2u transmission gates tie y and x to the
replica's matching nodes y2 and x2. Replica: MQPS2 - MQP2 (= MOP, gate vqbp) - y2 - MSPO2 (held on) - z -
MSO2 (held on) - x2 - MQN (= MON) - MQNS, with an amplifier driving vqbn from z - out, so that the replica's
up and down currents are equal at the output's own voltage. MONC, MQNC, MBN, MBNU and the pmos units
(MPA*, MPS*) go. **The amplifier was ideal** (a tanh-limited 1 uA current source from z - out into vqbn
with 100 Mohm, 10 uS, 1000 V/V): a design run to bound the topology, never a candidate for the cell.

**DC, with the ideal amplifier (run sat/o_T0a, every corner and temperature):**
- idle current into out at 0.35 / 0.6 / 0.85 V, icp 3 and 4: 0.00 to +1.01 nA everywhere (fast, 105 C,
  0.35 V), against +95 to +620 nA and -24 to -680 nA of the cell at 105 C: the switches next to the output
  are off with their gate at the rail (Vgs = -x, Vsg = y - vdd), so MON and MOP can't reach out.
- saturation: MON +87 (fast, 105 C) to +193 mV, MQN the same, MOP +27 mV at slow, 105 C, 0.85 V (+76 to
  +157 elsewhere); one device takes the whole headroom at each end. MNCU -51 and MBUU -9 mV at slow, 105 C
  (-3 / -2 mV at slow, -40 / 27 C) are the multiplier's cascode bias, the same as in the cell.
- match |Iup - Idn| / mean: 0.00 to 0.90% (slow, 105 C, icp 4, 0.85 V).
- pump current at icp 3, 0.6 V: 84.1 (slow, 27 C) to 153.2 uA (fast, 105 C), typical 27 C 94.8 uA (the
  cell: 84.9 to 155.5, 94.9).
- MSPO's drop reaches 190 to 320 mV at 0.35 V (its Vsg is the output's voltage less its body effect)
  and MSO's 150 to 370 mV at 0.85 V; MOP and MON absorb it and the replica copies it.

**Transient (pump bench), with the ideal amplifier:**
- typical, sample 1: vtlo +41.4, vmid +44.6 ps, vthi stopped on the hold check (0.6934 V for 0.7015 V)
  after charges that did not fall with the offset (run spe/T0a_typical_s1, 262 s); fast, sample 9:
  +49.3 / +52.8 / +46.8 ps (spe/T0a_fast_s9, 176 s); slow, sample 6: at vtlo the charge stayed at -1.4 to
  -3.5 fC from +25 to -135 ps of pin offset, and the bracketed zero was -176.8 ps (spe/T0a_slow_s6, stopped
  then).
- Seen in the slow deck with the inner nodes saved (spe/T0a_slow_s6/diag.sp): z at 0.533 V against out
  0.476 V at 10.9 ns, walking about 12 mV a ns, vqbn static at 0.377 V: z is the replica's high-impedance
  middle node, the transmission gates dump x's and y's charge into x2, y2 and z at each idle start, and a
  10 uS loop into the 9.6 pF on vqbn restores it in microseconds.
- The larger cause (T2: x and y held while idle by ideal buffers of x2 and y2, so the replica is not
  disturbed; a design run only): the charge per cycle stayed at +1.72 fC at both +5 and +25 ps of pin
  offset (typical, no mismatch, 0.6 V; cycles 1 to 6 within 0.05 fC of each other, so the bench's one
  settling cycle is not what is missing), and slow gave -199.1 ps. The switches' gates swing rail to rail
  next to small nodes: at dn's rising edge x rose from 0.558 V to 0.87 V, above the output's 0.60 V, and at
  up's y fell from 0.646 V to 0.19 V, and neither came back to its on-state level within the 250 ps
  pulse, so the pulses' charge did not follow their widths (runs spe/T2_typical_nom_v0.6/*_d.sp).
- Cancellers (T3: an nmos on x with its gate on dnb and a pmos on y with its gate on up, drain and source
  both on the node, with the ideal holds): 16u and 32u make the charge fall with the offset again (-5.67,
  -9.42, -1.11, +4.67 fC at +5, +25, -15, -55 ps) and give typical -20.3, slow -31.9 ps (no mismatch, 0.6 V,
  spe/T3_16_*_nom_v0.6); 8u and 16u left it non-monotonic (-107.4 ps).
- Ten times the amplifier's gm (T0b): the charge rose with the dn width (+1.66 to +1.99 fC from +5 to
  +25 ps, typical, no mismatch, 0.6 V): the loop rings. MSPO's body tied to y (T0d): the same wrong slope
  (-5.20 to -1.37 fC, same conditions), slow -10.4 / -7.5 / -15.0 fC at +5 / +25 / -15 ps.
- Without the idle tie (T0c, x and y float while idle): -106.3 ps (typical, no mismatch, 0.6 V,
  spe/T0c_typical_nom_v0.6, 137 s): x floats up to where MON's reverse current stops (about vqbn + 0.1 V)
  and y down to where MOP's stops, so each pulse first moves their charge.

**With a transistor amplifier (T1, sat/T1.spice):** a complementary-input amplifier of 14 devices (nmos pair
4u/1u on a 0.5u/3u tail from vbn, pmos pair 8u/1u on a 1u/3u tail from vbp, each pair's currents folded by
2u/2u and 4u/2u mirrors into one pmos and one nmos output device on vqbn, about 1 uA a tail). DC (run
sat/o_T1, every corner and temperature): z within 3 to 6 mV of out at 0.35 V, the match -0.27 to +0.95%,
the idle current at most +1.02 nA (fast, 105 C, 0.35 V), MON, MQN and MOP as with the ideal amplifier,
the pump current at icp 3, 0.6 V 84.1 to 153.4 uA (typical 27 C 94.8); the tail of the pair that is off
leaves saturation at each end (MBT -102 to -272 mV at 0.6 and 0.85 V, MAT -25 to -71 mV at 0.35 V), as a
complementary input does. Transient: typical, no mismatch, 0.6 V +39.8 ps (spe/T1_typical_nom_v0.6, 37 s);
typical, sample 1, vtlo +37.7 ps (spe/T1_typical_s1); the charge changed unevenly with the offset
(+1.59, +1.36, -0.57 fC at +5, +25, +45 ps, no mismatch), as with the ideal amplifier (the middle node
was not traced in this run).

**All transistors (T4 = T1 with the cancellers, 24u nmos on x, 48u pmos on y, x and y held while idle
from the replica's x2 and y2 through the 2u transmission gates; sat/T4.spice, 94 PSP instances with
the standard cells against the cell's 82, 86 without the inverters XENB* that T no longer uses):** DC as T1 (run sat/o_T4: idle current at most +1.02 nA, match -0.27
to +0.95%, MON +86 and MQN +81 mV at fast, 105 C, MOP +27 and MQP2 +26 mV at slow, 105 C, the
amplifier's nmos pair +2 mV there; its tails as above). benches/pump_dc.py on it (the 25 uA
reference, --cell, runs pdc/T4.CORNER.TEMP on the tree of commit c2ad1fb, about 3 s each): worst 0.80% (slow, 105 C, icp 4,
0.85 V), 0.13 to 0.31% at the other five corner and temperature points, against the cell's 6.53%.
Pump bench, no mismatch, 0.6 V: typical -6.2, slow -9.5, fast -6.3 ps (spe/T4_CORNER_nom_v0.6); sample 9
(the cell's worst sample at every corner): typical -29.41 / -17.81 / -2.95 ps, slow -38.72 / -29.31 /
-16.46 ps, fast -21.79 / -10.79 / +3.91 ps at vtlo / vmid / vthi (spe/T4_CORNER_s9, 108 to 123 s): slow
fails the row's 30 ps at vtlo, and the zero rises by about +12 to +13 ps a 0.1 V of hold (table
below). Every run passed the hold
check, but runs outside the bracketing pair started up to 10.3 mV off the hold (fast). The charge per
cycle falls about 0.2 to 0.3 fC a ps of pin offset, against about 0.12 fC a ps for the cell (typical,
sample 1, spe/now/typical_s1): the pulses' edges, not their widths alone, carry the charge; not
explained. The amplifier's stability into the replica and its start after preset (vqbn now follows the
loop, slewing about 0.1 V a us from its 1 uA) were not run.

**The zero against the output's voltage (T4 and its variants, typical, no mismatch, one hold each, runs
spe/VARIANT_typical_nom_vV; canceller widths nmos on x / pmos on y):**

    variant                          0.45 V     0.6 V     0.75 V
    T4, 24u / 48u                   -20.3 ps   -6.2 ps   +20.6 ps
    T5, 16u / 48u                    -6.0                +42.8
    T5, 32u / 48u                   -37.2                 +8.6
    T5, 24u / 32u                   -80.9                -14.6
    T5, 24u / 64u                    -1.0                +51.4
    T6b, 24u / 48u, MSPO's body at y -38.5                +18.4
    T6w, 24u / 48u, MSPO 64u        -87.0                 -6.6

The cancellers move the level, never the slope: every variant rises by 41 to 80 ps from 0.45 to 0.75 V,
and a wider MSPO or its body at its source makes it steeper, so the slope is not the pmos switch's weak
drive at low output voltages; its cause was not found. With about 15 ps of mismatch spread on top
(sample 9), no canceller size keeps the window's ends within the row's 30 ps.

**What T still needs:** the DC side (leak, headroom, match, pump current) is met by this topology at
every corner and temperature. Open: (1) the zero's rise with the output's voltage (+41 ps from 0.45 to 0.75 V in
T4, table above), whose cause was not found; (2) the spread with mismatch (slow, sample 9, -38.7 ps at vtlo) against the cell's -25.2 ps on the
same detector; (3) the charge's slope against the pin offset, two to three times the cell's, explained;
(4) the replica loop's stability and its start after preset, at every corner and temperature (hand
estimate: the replica's middle node, about 17 kohm with 0.25 pF, puts a pole near 37 MHz); (5) the
amplifier's off tail at each end of the window, MNCU and MBUU at slow, 105 C (below); (6) the pmos switch
at 0.35 V (its Vsg is the output's voltage), with its body at vdd. Device count: the cell is 82 PSP
instances; T4 is 94 (86 without the unit switches' inverters XENB*, which T no longer uses).

## Design A: the sink's cascode gate switched, xn held at the replica's yn while idle

**Tried:** the cell as drawn, MONC's gate gcn driven by an inverter from dnb whose high rail is vcn (MGP
pmos, MGN nmos), an nmos (2u, gate dnb) tying xn to the replica's yn while idle, vcn decoupled (4.8 or
9.6 pF); in A2 also MSPO between MOP and out (y floating).

**DC (runs sat/o_A1, sat/o_A2, 105 C):** the idle current at 0.35 V fell from +95..+285 nA to +1.3 to
+1.7 nA (A1); with MSPO (A2) +0.25 to +0.96 nA at 0.35, 0.6 and 0.85 V; match worst -6.88% (slow, 105 C,
icp 3, 0.85 V); the saturation is that of the cell (MONC -198 to -255, MQNC -169 to -259 mV).

**Transient (typical, no mismatch, 0.6 V):** A1 (driver 4u/2u, MGP's body at vdd) +16.0 fC a cycle at
+5 ps and +13.5 fC at +84 ps: the dn pulse hardly conducts (MONC's gate rose to 0.08 V during it: MGP's
source at vcn, 0.69 V, with its body at vdd is hardly on). A3 (16u/8u, MGP's body at vcn, 9.6 pF on vcn):
+175.7 ps (spe/A3_typical_nom_v0.6, 104 s); gcn reached 0.22 V of vcn's 0.69 V in the 200 ps pulse, and
out took kicks of -335 and +484 uA at the edges. A2 and A4 (with MSPO, y floating): the charge stayed
within +-0.1 fC over 20 ps of offset, a tenth of Icp's slope: neither side's pulse delivers its charge.

**Why it fails:** MONC's gate (32u/0.5u, about 0.25 pF) must swing about 0.7 V within a fraction of a
200 to 300 ps pulse, about 170 fC in 50 ps, every cycle (15 uA on average from a 25 uA bias), and its
overlap couples the swing into out. A switched cascode gate can't serve the loop's pulses; and the
cascode's headroom at 0.35 V hot stays short whatever its gate does.

## Where this leaves the pump

- At 0.35 V, hot, only one saturated device fits in the sink and at 0.85 V, slow, one in the source
  (T's DC), so the up/down match must come from a replica loop, not from cascodes.
- The idle leak goes only with a device next to out that is off with its gate at the rail while idle
  (T, A2: at most 1 nA at 105 C); its inner node must be held at its on-state level from a source that
  settles within a cycle. The replica's middle node behind a slow loop is not one (T0a); floating costs
  about -106 ps (T0c).
- Switches next to the output swing rail to rail beside small nodes; their coupling into those nodes,
  not the holding source alone, decides the charge per pulse (T2, T3). Complementary cancellers bring
  it near (T4: -6 to -10 ps without mismatch at 0.6 V), but not over the window nor with mismatch.

## Side finding: the multiplier's cascode bias at slow, 105 C

MNCU (-51 mV) and MBUU (-9 mV) at slow, 105 C are the cell's as drawn and the same in every variant above.
MBU2 12u (from 6u) lowers vcu and nsum: MNCU +8, MBUU +59 mV there, MNCU +43 at slow, -40 C, the pump
current at icp 3, 0.6 V 0.6% lower, the match (with the bias cell) moving by about -1% at 0.85 V (slow,
105 C, icp 3: -7.92% against -6.77%); 24u: MNCU +85 (slow, -40 C), the match -9.23% there (runs sat/o_U12,
sat/o_U24). Not applied: the units' drain voltage then lies below their diode's, which moves the up current.

## The cell as drawn on the merged phase detector

After the merge of the leaner detector (xschem/pfd.sch), benches/pump.py on the cell as drawn (no
change to xschem/cp.sch), seeds 1 to 10 at each corner, worst of vtlo, vmid and vthi (`python3
benches/pump.py --corner CORNER --seed N --rundir DIR` on the tree of commit f9389f1, 41 to 129 s each
on one core):
- typical: -17.47 (sample 9) to +9.08 ps (sample 2); slow: -25.23 (sample 9) to +17.01 ps (sample 2);
  fast: -12.88 (sample 9) to +7.92 ps (sample 2); every sample ran, the largest start of any run's
  window 5.8 mV off the hold at typical, 4.3 mV at slow and 7.2 mV at fast (the bench's check 8 mV).
- at the other temperature end, no mismatch (runs now/CORNER_TT): typical -40 C +1.82 ps, typical 105 C
  -6.69 ps, slow -40 C +5.95 ps, fast 105 C -7.34 ps; largest window start 6.5 mV (typical, -40 C).
- on the earlier detector the same samples gave -12.97 to +4.01, -16.83 to +8.16 and -9.07 to +3.63 ps:
  the new detector widens the spread, slow sample 9 coming to 4.8 ps inside the row's 30 ps. cp.sch's
  text still gives the earlier detector's figures.
