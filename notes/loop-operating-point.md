# Loop: the operating point without a node shunt

**Seen (first):** with the filter resized (R1 = R3 = 13.4 kohm) the closed-loop deck's operating point
failed at every stage (dynamic and true gmin stepping, source stepping, transient op: "timestep too
small"). `.option rshunt=1e8` (100 Mohm from every node to ground) made it converge by dynamic gmin
stepping, and the loop deck and the reference receiver's deck kept it since.

**Seen (then):** a shunt of 100 Mohm gives a 5 fF dynamic node a 0.5 us time constant and masks
leakage (a cleared detector node at ff, 105 C held 0.01 V with it and 0.10 to 0.15 V without), and the
deck's operating point still went through gmin stepping without a word from the bench (at slow
"singular matrix: check node xpll.dn"). Without the shunt, or with 1e12 ohm, the deck of commit
0811431 reached its operating point only by source stepping at typical and fast (dynamic and true gmin
stepping failed; "singular matrix: check node n.xpll.xdiv.x2.xmpmo.nsg13_lv_pmos#NOI" at typical), and
itl1 = 1000 or the Sparse solver changed nothing (operating-point runs of the deck, design runs).

**Cause:** with clk held low at the operating point, each tspc23's an and bn and the retimer's qn have
no conducting path (their pull-up's gate is precharged high, their pull-down's gate is the low clock):
dynamic nodes, whose DC voltage only the devices' leakage sets. The operating point that source
stepping found had the first stage's an and bn at 0.68 and 0.69 V and the second's ya at 0.50 V, on
the cells' switching points; and the series nodes between two off devices (sa0, sb0, sb1, ua, ub) sat
where leakage put them (0.05 to 1.04 V). Newton's method from the default start did not converge on
such a circuit.

**Fix** (benches/loop.py, the loop deck and the receiver's deck):
- No rshunt.
- Each dynamic node that floats at the operating point gets the state its cell holds there (.ic, released
  when the transient starts): every tspc23's an and bn at 0 (its output, the next stage's clock, low
  too), but the last stage's an high, so that every modulus output is low and the retimer, its qn high
  (fb low), keeps fb low at the first rise of clk (with every an at 0 the modulus chain was high and fb
  rose 0.11 ns after the start); the detector's DN flop armed and idle like its UP flop (ad, bd high, sd
  low), which fb low now holds. With fb low at the start the DN flop is no longer left set, and no
  clearing pulse was needed at any corner in the runs below.
- A run of the operating point alone (one 0.1 ps step of the transient, every vector written) gives
  the node voltages; there ngspice still takes its own dynamic gmin stepping (printed by the bench). Every
  later run of the deck takes those voltages as .nodeset (the nodes that a source or an .ic fixes left
  out, for KLU cannot take a .nodeset on a node that has no element of its own) and must reach its
  operating point by Newton's method alone: a "singular matrix", gmin or source stepping or a transient
  op in its log fails the bench. The receiver's deck does the same.
- With these, the runs of the three corners (`python3 benches/loop.py loop --corner CORNER --dir
  build/sim/loop.CORNER` at commit a1093cc) reached the operating points of their start, receiver and
  main runs by Newton's method alone, with no clearing pulse, and the detector was idle until fb's first
  edge (5.76 ns at fast, 6.39 ns at typical, 8.40 ns at slow).

**Cost:** the loop deck of fast with 10 reference cycles (72.4 ns; `python3 benches/loop.py loop
--corner fast --dir DIR --cycles 10 --window 40e-9`, its loop.spice), the deck as committed and the
same deck with rshunt=1e8 and without the new .ic and .nodeset lines, run side by side on one core
each on a machine loaded by other runs (load 8 to 9 on 8 cores): 227.0 s of transient analysis for
18957 accepted points against 228.3 s for 19185 (3.13 against 3.15 s a simulated ns), the operating
point 2 s against 3 s (Newton alone from the .nodeset against dynamic gmin stepping). The change costs
the loop deck nothing measurable; the bench's runs of the operating point alone add about 2 s (loop
deck) and under 1 s (receiver).

**Still open:** the operating-point run itself goes through ngspice's dynamic gmin stepping; its result
is taken only as the starting values of the runs, which converge from them by Newton's method alone.
