# Pump layout: the extracted pump holds every finger as its own transistor, and its benches run about 2.3 times longer

**Seen:** the netlist that signoff extracts from build/layout/cp.gds (its pex item; `signoff extract
signoff/cp.toml cp`) holds 213 PSP instances: one for each gate finger, for each unit of the current
multiplier (drawn as separate devices for the common-centroid rows), for each end dummy, and the 34
transistors of the nine standard cells, flat. The schematic's netlist holds 48 instance lines (each
multi-finger device one line with ng, each unit group one line with m) and the nine standard cells (34
transistors): 82. On the pump bench without mismatch (benches/pump.py, icp 3, the three holds, design
runs `python3 benches/pump.py --corner C --rundir DIR`, and with `--cells DIR` on the extraction, on
the tree of commit beabe15, where this note was written) the same ten ngspice runs took 62 s on the schematic and 142 s on the
extracted pump at slow, 92 s and 178 s at fast (one core each, the machine shared); each offset run
went from about 7 to about 17 s. The sampled pump bench (ten samples, one core) took 648 s on the
schematic and 1217 s on the extracted pump at slow (`signoff sim signoff/pll.toml pump --corner slow`
on the schematic and through a copy of signoff/pll.toml with the pump's layout listed, the second
beside another run).

**Cause:** Magic extracts each gate region as a device, and signoff's extraction writes them without
merging parallel devices (its lvs merges them for the comparison only); ngspice evaluates every OSDI
instance at every Newton iteration (the tool notes: cost goes with the instance count). The 468
extracted capacitors add nodes too.

**Fix:** the project's own extraction, tools/pex.py (`make layout` writes build/pex/CELL.spice): Magic with
the sign-off's own extraction commands plus `ext2spice merge aggressive`, so that fingers and units that
share gate, drain, source and bulk become one instance with M=, and a dummy with all four terminals on
one net is dropped. signoff/cp.toml, signoff/bias.toml and signoff/pll.toml hand it to signoff as the
cell's `extracted` netlist, which signoff matches with the schematic and whose capacitance it compares
with Magic's. The pump then has 81 PSP instances (schematic 82; 4 shorted dummy groups dropped) and the
bias cell 19 (as its schematic; 76 unmerged), so the closed-loop deck keeps its instance count. Its
capacitance: 1399 fF (pump) and 916 fF (bias), the same as signoff's own extraction. Fewer, wider
fingers on the line dummies were not drawn; with the merge they cost nothing more.
