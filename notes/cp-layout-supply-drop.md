# Pump layout: with wire resistance extracted, pump_match missed its limit

**Seen:** `signoff run -j 2 signoff/cp.toml` with `parasitics = "rc"` in place of the capacitance-only
`extracted` netlist (signoff's own extraction of the drawn pump with wire resistance, 2762 resistors),
on the layout of commit 0811431: pump_match 10.545% at slow, -40 C, icp 4, 0.85 V (up 108.02, down
120.05 uA) against the row's 10%; the same points on the capacitance-only extraction 6.01%. The supply
drops at the transistors' sources, from the operating points of that netlist (`python3
benches/pump_dc.py --corner slow --temp -40 --cell NETLIST` at commit 42638ce, NETLIST being that
extraction; its drop lines, icp 4): vss 6.0 to 6.9 mV above the pin at the nmos units MNA*, vdd 5.9 to
7.4 mV under it at the pmos units MPA*, 14.6 mV at the sink's switch MSN and 16.4 mV at its replica
MQNS. The units' drops do not cancel: their gates come from the bias cell, which sits at the pins'
potential. The decap CDP had its bottom plate (Metal5, over the substrate) on vqbp, and its and CDN's
wiring to the mirror gates was about 40 and 47 ohm (the effective resistance of the extracted resistors
between the decaps' top plates and the gates of MOP and MON, solved as a resistor network from the
output of `signoff extract signoff/cp.toml cp`); the two decap arrays took 61% of the cell's 33,874
um2 on bare field.

**Cause:** every source reached its supply through one Metal3 stub with a single Via2 cut at each end,
a 0.3 um Metal2 track of 60 to 90 um and a single-cut Via2/Via3 stack onto a 0.3 um Metal4 spine, the
ports labelled half way up the spines (about 9 ohm a via cut, 17 ohm a diffusion contact in Magic's
figures); the ring rails were 0.44 um Metal1 with the same stacks. MQNS sat 60 um along row 6's rail
from MSN (1.5 mV between their sources). The decaps' top plates reached the gates through the far end
of a spine and a 0.3 um track.

**Fix (layout/cp.tcl):** a source on a supply has a column of Via1 cuts on each source stripe under a
Metal2 plate over half the device, and one or two Metal3 straps (Via2 arrays) onto a supply bus: vss
under row 0 and over row 6, vdd between rows 4 and 5 (row 5's sources turned down to it). Each bus is
2.86 um of Metal2, Metal3 and Metal4 (no other net crosses it) from a left trunk to a right trunk
(Metal3 and Metal4, 3.6 and 7.2 um wide), so every row is fed from both ends, and the ring rails
climb onto both trunks. vdd and vss are labelled on the right trunks at the buses of the unit rows.
MQNS sits beside MSN and MQPS beside MSP, each pair on one bus. The decaps became a 6 x 6 grid of the
32 MIM units over the whole cell, with CDP turned over in xschem/cp.sch (top plate vqbp, bottom plate
vdd; the circuit and the sizes unchanged), and an open slot over the output branch where both decaps'
top plates drop (TopVia1, Via4, Via3, Via2 arrays) onto the vqbp and vqbn tracks; MOP's and MQP's top
gate bars are joined to the vqbp track in Metal2, and MON and MQN take their gate through a 1 um stub
with two cuts at each end. xn lies on the middle stripe of each MON half (notes/cp-layout-supply-build.md).

**After** (the layout of the commit that adds this note; `signoff run -j 2 signoff/cp.toml`, signoff's
extraction with wire resistance, 3808 resistors; worst of icp 3 and 4 and of 0.35, 0.6 and 0.85 V):
typical -40 C 3.67% (icp 4, 0.85 V), 105 C 5.34% (icp 3, 0.85 V); slow -40 C 6.14% (icp 4, 0.85 V),
105 C 6.63% (icp 4, 0.85 V: up 118.66, down 126.79 uA); fast -40 C 3.97% (icp 3, 0.35 V), 105 C 5.05%
(icp 3, 0.85 V): SIGNOFF PASS, every operating point reached without a stepping fallback. The
capacitance-only extraction that the loop simulates (build/pex/cp.spice, `python3 benches/pump_dc.py
--corner C --temp T --cell build/pex/cp.spice`) gives 3.50, 5.39, 6.02, 6.53, 4.40 and 5.12% at the same
six points, the schematic the same to 0.001 points. Supply drops at icp 4 (the same runs' operating
points, largest over the corners, fast, 105 C): the units 0.195 mV (vss, MNA*) and 0.170 mV (vdd,
MPA*); the output rows 0.95 mV at MSN and 0.93 mV at MQNS, 0.28 and 0.27 mV at MSP and MQPS, 1.03 mV
at the cascode-bias diode MBN (a 0.75 um device with one cut, whose shift moves both cascodes alike).
At icp 15 (a design run of the same deck through benches/pump_dc.py's measure and rail_drops, slow, 105
C): units 0.44 mV (vss) and 0.42 mV (vdd), MSN and MQNS 2.91 and 2.87 mV; the match there is -30.2% at
0.85 V against -24.5% on the schematic (the output branch out of headroom at 400 uA; not a code the
table uses). Decap wiring to the mirror gates (as above): 6.0 ohm (CDP to MOP) and 12.4 ohm (CDN to
MON). Area 17,206 um2 (signoff's cp.area_um2). DRC and LVS clean.

**What it moved elsewhere:** the detector lines' extracted wiring went from up 31.6, upb 42.1, dn 39.7,
dnb 32.7 fF to 41.5, 43.2, 47.1 and 43.5 fF (the MIM plates over the tracks, the kick capacitors
restacked), out from 41.0 to 38.2 fF. The pump bench without mismatch (`python3 benches/pump.py --corner C
--cells DIR`, DIR holding the extracted pump and bias cell and the other cells' schematics) moved at
vtlo, vmid, vthi from -1.82, -3.98, -5.20 to -1.27, -2.74, -4.01 ps at slow and from +1.40, +0.75,
+0.56 to +3.88, +2.32, +0.85 ps at fast; the switches' turn-on skew stayed (-16.9 and -17.1 ps at slow).
With mismatch (`signoff sim -j 2 signoff/pll.toml pump --corner C`, ten samples each, every sample's hold
met): slow -14.95 to +18.42 ps, typical -8.79 to +14.63 ps, fast -5.20 to +13.63 ps. The closed-loop
deck at fast (its first 20 ns, the cp netlist the only difference, one ngspice process each, two runs
each): 5968 against 6003 time points (+0.6%), 2.45 and 2.70 against 2.75 and 2.28 s a simulated ns, the
same within the machine's spread.
