# Pump DC bench: every operating point went through gmin stepping

**Seen:** on the schematic, on the capacitance-only extraction and on signoff's extraction with wire
resistance, at every corner and temperature, each of the pump DC deck's three operating points printed
"Note: Starting dynamic gmin stepping" before its result (the logs of `signoff run -j 2
signoff/cp.toml` at commit 0811431 with `parasitics = "rc"`, and of `python3 benches/pump_dc.py
--corner slow --temp -40 --cell build/pex/cp.spice` there). The bench looked for "failed" and took the
stepped points. With `.options gminsteps=0 srcsteps=0` the schematic's deck at slow, -40 C stopped
("Transient op failed, timestep too small"): plain Newton from ngspice's own start does not converge.

**Cause:** tried on the schematic's deck at slow, -40 C with .nodeset lines taken from a settled
transient: the bias nodes and the output branch's nodes (vbn, vbp, vqbp, vqbn, vcn, vcu, nsum, xn, yn,
pcs, ncs, qps, qns) were not enough, the unit drains na* and pa* with vbn and vbp were: each off unit's
drain sits at a rail through a unit in triode with its switch off (almost no current), each on unit's
between two high-impedance devices.

**Fix (benches/pump_dc.py, commit 42638ce):** a start run before the operating points: the same deck on
the pump's netlist with its wires shorted (every resistor under 1 Mohm; a 1e15 ohm leak stays),
powered up in a transient with uic (vdd, the reference and vmid ramped over 100 ns, to 1 us: no
operating point solved); its final state sets a .nodeset on every node of the netlist as given, and the
operating points are solved from there. Any gmin or source stepping, ngspice's transient op, "singular
matrix" or an error word in either run fails the bench. The currents are those of the stepped runs to
four or more digits (slow, -40 C, the extraction with wire resistance of 0811431: 10.549 against
10.545%). Time: 10 to 14 s a corner and temperature on the schematic or the capacitance-only
extraction; 50 to 72 s on the extraction with wire resistance, the start run most of it (a transient of
that netlist with its wires in took 5.7 min for 400 ns, which is why the wires are shorted there).
