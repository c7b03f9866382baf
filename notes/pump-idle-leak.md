# Pump: idle leak into and out of the output at the window's ends (not solved)

Figures: transistors (schematic), the pump with the bias cell's own outputs (both cells as drawn), up, upb,
dn, dnb all idle (up low, dn low), the output held at 0.35, 0.6 and 0.85 V, the holding source's current
(positive into out); operating points of a design script (satleak.py) not kept in the repository, on
the tree of commit a123e01, where these figures were written; icp 3 (icp 4 about twice).

**Seen:** at 0.35 V +0.22 to +10 nA at -40 and 27 C, +95 to +285 nA at 105 C (icp 4: up to +620 nA, fast);
at 0.85 V -0.03 to -28 nA at -40 and 27 C, -24 to -328 nA at 105 C (icp 4: -680 nA, slow). At 0.6 V under
2 nA everywhere. The pump benches hold the output at vtlo, vmid and vthi (0.50 to 0.70 V), where this is
small, so they do not show it. Near 0.35 or 0.85 V it is a static offset of about I_leak / Icp times
the 6.67 ns reference period: up to 21 ps at 0.35 V (fast, 105 C, icp 4: 620 nA of 193 uA) and 35 ps at
0.85 V (slow, 105 C, icp 4: 680 nA of 131 uA), from hand arithmetic on these figures.

**Cause:** the charge-removal devices hold the current devices' far terminals at the opposite rail while
idle. MRP holds ncs at vdd: MON (gate vqbn) then carries current from ncs into xn, xn settles at the
output's level (xn idle = out in every run), and MONC passes MON's current into out. MON's Vgs is then
vqbn - out, its on-state Vgs less the output voltage, with the body effect of a source at 0.35 V. MRN
holds pcs at vss: MOP's source becomes out, and MOP sinks from out with Vsg = out - vqbp, its on-state
Vsg less (vdd - out), 0.28 V at the slow corner's 1.14 V. Hot, both devices sit near moderate inversion,
and that drop leaves a few hundred nA.

**Sizing does not remove it:** even a device in weak inversion keeps I_on x exp(-dV / (kT/q)) with dV the
drop above: at slow, 105 C, 0.85 V, exp(-0.28 / 0.0326) = 2e-4 of 130 uA, about 25 nA. The sink's
redesign of notes/pump-cascode-headroom.md (MON 64u/0.5u, nearer weak inversion) brought the 0.35 V leak
at fast, 105 C from +285 to +52 nA and left the 0.85 V leak unchanged (runs out_D_4u). Holding pcs and ncs
at a copy of the output instead of the rails leaves the leak times (1 - exp(-offset / (kT/q))): a 5 mV
offset keeps 15% of it.

**What is needed:** devices next to the output that are off with a negative gate-source voltage while
idle (a switched cascode gate, or xn held at its on-state level with MONC off; on the up side the same for
a device between MOP and out), with the static phase error shown on the pump bench. Not built.

Taken up again in notes/pump-output-switch-replica-loop.md: a switch next to the output on each side, off with
its gate at the rail while idle, brings the idle current to at most about 1 nA at every corner and
temperature (operating points); its inner node then needs a holding source that settles within a cycle,
not yet built (floating: -106 ps; held from the replica behind a slow loop: +41 to +53 ps and runs that
stop).
