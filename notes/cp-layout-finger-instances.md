# Pump layout: the extracted pump holds every finger as its own transistor, and its benches run about 2.3 times longer

**Seen:** the netlist that signoff extracts from build/layout/cp.gds (its pex item; `signoff extract
signoff/cp.toml cp`) holds 213 PSP instances: one for each gate finger, for each unit of the current
multiplier (drawn as separate devices for the common-centroid rows), for each end dummy, and the 34
transistors of the nine standard cells, flat. The schematic's netlist holds 48 instance lines (each
multi-finger device one line with ng, each unit group one line with m) and the nine standard cells (34
transistors): 82. On the pump bench without mismatch (benches/pump.py, icp 3, the three holds, design
runs in /work/runs/w6-cp/nom) the same ten ngspice runs took 62 s on the schematic and 142 s on the
extracted pump at slow, 92 s and 178 s at fast (one core each, the machine shared); each offset run
went from about 7 to about 17 s. The sampled pump bench (ten samples, one core) took 648 s on the
schematic and 1217 s on the extracted pump at slow (runs /work/runs/w6-cp/spe_sch_slow and
spe_ext_slow, the second beside another run).

**Cause:** Magic extracts each gate region as a device, and signoff's extraction writes them without
merging parallel devices (its lvs merges them for the comparison only); ngspice evaluates every OSDI
instance at every Newton iteration (the tool notes: cost goes with the instance count). The 468
extracted capacitors add nodes too.

**Not done (open):** fewer, wider fingers on the line dummies MDUP, MDXD, MDXB, MDDN, MDUN, MDDP (about 17
instances less, no figure of the circuit moves) was not drawn; a netlist of merged parallel fingers
would need signoff's `extracted = "path"` (the project's own extraction, which must match the schematic
and hold at least half of Magic's capacitance), which the project does not have. In the closed loop the
pump adds about 131 instances to the deck when its layout is listed.
