# Pump: the sink's cascode out of saturation at 0.35 V, the replica's cascode in triode hot (not solved)

All figures are transistors (schematic), the pump with the bias cell's own outputs (the bias cell as drawn
in run now; with its start-up released, notes/bias-start-up-release-compensation.md, in the other runs),
up or dn held on and the output held at 0.35, 0.6 and 0.85 V, icp 3 and 4, operating points; the margin is
PSP's vds - vdss (op variable vsat) of each device. Design runs of a script (satleak.py) and netlist
copies of the design variants, none of them in the schematic or the repository, on the tree of commit
59333a0, where this note was written.

**Seen** (run now, both cells as drawn): the cascode MONC is out of saturation at 0.35 V at all nine corner
and temperature points (-40, 27, 105 C), by 20 to 255 mV (fast, 105 C), and the replica's cascode MQNC by up to
259 mV (fast, 105 C, where it is in triode at every output voltage): the replica's yn then sits at
0.31 V while the output branch's xn moves from 0.32 to 0.47 V, so MQN no longer copies MON's drain
voltage. MNCU is 51 mV out at slow, 105 C. Per point in cp.sch's text.

**Cause, three parts:**
1. vcn. The diode MBN (0.75u/1u at one unit's current) runs far denser than MONC, so vcn (0.59 to
   0.82 V over the points, rising with temperature) puts xn at 0.22 to 0.47 V: at 0.35 V MONC is left
   with 0.35 V - xn.
2. No vcn saturates both sink devices at 0.35 V as sized. With vcn from an ideal source (run
   sw1, sweepvcn.py) and MON 32u/1u, MONC 64u/0.5u, the best sum of the two margins at fast, 105 C is
   -30 mV. PSP's vdss of a wide device near weak inversion is about 4.5 to 5 thermal voltages: MONC at
   128u/0.5u has 0.094 V at slow, -40 C and 0.156 V at fast, 105 C, MON at 64u/0.5u 0.105 and 0.17 V
   (runs out_C2_0.45). Two stacked saturated devices and the switch (8 to 18 mV) thus need about
   0.33 V at 105 C: at 0.35 V the margin that two devices can share hot is about 10 to 20 mV even
   with a perfect vcn.
3. The replica's wide-swing connection (MQN's gate at MQNC's drain) needs Vgs(MQN) - yn > vdss(MQNC);
   hot, Vgs(MQN) is only 0.34 V (fast, 105 C), so MQNC cannot saturate whatever vcn is.

**Tried (not kept):**
- Level-shifted replica (variant C): MQNC's drain on its own node dq, joined to vqbn (MQN's gate) by
  an nmos diode MLS (4u/0.5u) that carries a quarter unit (MSK 2u/2u at vbn from vqbn to vss, MPK
  4u/2u at vbp into dq, so MQNC's current is unchanged); the pmos units' switches drain into dq. MQNC
  then has +120 to +630 mV at every point (runs out_C1_*, out_D_*); the loop through MLS and the
  9.6 pF on vqbn is overdamped by hand estimate (a damping factor about 30); no transient was run.
- With it, MON = MQN 64u/0.5u (same area, so the same mismatch), MONC = MQNC 128u/0.5u, MSN = MQNS
  16u (the dn and dnb dummies trimmed to keep the lines' loads), MNCU 64u/0.5u with MBU2 24u/0.5u,
  and MBN 2u to 8u (L 1 to 2 um): the best (MBN 4u/1u, variant D4) leaves every device within -20 to
  +22 mV at 0.35 V (worst MON -20 mV, slow, -40 C, icp 4; fast, 105 C MONC -14 / MON +14 mV), against
  -255 mV as drawn, and the pump current within 2.5% of the cell's (icp 3, 0.6 V: 58.6 to 151.8 uA
  against 59.1 to 155.5 uA, both with the released bias cell); pump_dc was not run on it. One diode can't
  give both the level and the slope that vcn needs (it needs about 30 mV more cold).
- Why it was not kept: the pump bench's hold check. Typical, sample 1 stopped at vtlo: the filter's
  input at 0.5120 V for the hold 0.5020 V, over the bench's 8 mV (`python3 benches/pump.py --corner typical
  --seed 1 --cells DIR --rundir DIR` with D4's netlist, on the same tree, 36 s). The lower vcn brings xn's on-state level from 0.22-0.47 V
  down to 0.09-0.21 V, while idle xn still settles at the output's level (MON fills it from ncs at vdd),
  so after the bench's long idle start the first dn pulse must first pull xn down: the failure of
  notes/pump-static-hold-start.md, larger.

**What is needed next:** xn held at its on-state level while idle with MONC off (MONC's gate taken to vss
while dn is low, or xn tied to the replica's yn while idle; both move charge at each edge that the static
phase error must be shown to tolerate), which also removes the idle leak into out at 0.35 V
(notes/pump-idle-leak.md); or an uncascoded sink whose up/down balance is held by a replica loop (an
amplifier that holds the replica's middle node at the output's voltage), which needs one device's
headroom at 0.35 V instead of two. Neither is built.

Taken up again in notes/pump-output-switch-replica-loop.md: a switched cascode gate (MONC's gate to vss while
dn is low, xn tied to yn) can't follow the loop's 200 to 300 ps pulses (+175.7 ps, typical, no mismatch,
vmid); one saturated device with a switch at each end has +87 mV or more at 0.35 V at every corner and
temperature, with the match held by a replica loop whose amplifier is not yet built.
