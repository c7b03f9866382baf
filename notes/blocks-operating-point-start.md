# Operating points without node shunts: a start run, and Newton from its state

- Seen, with no shunt from the nodes to ground (or with 1 Tohm, rshunt=1e12) in place of the former 100 Mohm:
  ngspice's first Newton iteration from its zero start failed and fell back to gmin stepping in every
  deck that holds the divider, the bias cell, the pump, the window monitor or a kit tie cell; the
  smallest case is one kit nmos (sg13_lv_nmos 8u/2u, m=8) as a diode fed by 50 uA at slow, -40 C,
  which converged at once from a .nodeset of 0.5 V (design runs, tools/sim.py's header). The kit's PSP
  models run through OSDI with no voltage limiting of their own, and the iteration overshoots into NaN
  (ngspice's debug output named the node: xbias.pdb, vbn, a tie cell's). gmin stepping did not only
  mask this: in the bias cell's deck at typical, 27 C it left both of the window monitor's SR latches at
  their metastable point (lo and its complement at 0.594 V), a state no circuit reaches; the divider's
  dynamic nodes and a tie cell's diode node have no DC level but leakage's (a tie-low cell's at 0.82 V
  after a 300 ns start against 1.17 V at DC, slow, -40 C). With the shunt at 100 Mohm a bit stored in a
  divider latch flipped within 1 us; without it, it holds.
- Fix (model/blocks.py): a start run before each deck, the deck's circuit switched on from 0 V and run
  for 300 ns (ngspice's optran with no direct iteration, no gmin and no source stepping, Gear
  integration; a 1 ns step stopped on "timestep too small" in the buf bench's band 31 deck at slow,
  -40 C, so 2, 0.5 and 5 ns follow in that order); the deck then takes every node's start-run voltage as
  its .nodeset and finds its operating point by Newton, and a singular matrix or a gmin or source
  stepping fallback fails the run. The divider's nodes are held at their start values through the
  operating point (.ic), its start run having pd high: its power-down state. The vco bench's bands deck
  (the bench's 100 uA into the tail's diode) fell back at slow and typical, -40 C without the start;
  with it the block measurement's VCO deck converged at each corner at -40 and 105 C and at typical,
  27 C, and the vco bench ran at fast, 105 C.
- The pump's current deck fell back to gmin stepping even with its own gmin-stepped solution as
  .nodeset, and with every node held: it and the bias cell's deck now power up as their own start (the
  same switch-on transient as their operating point) and read their figures after 20 us (pump
  currents: each output level held 5 us; within 4e-6 of the currents of the former DC sweep, 49e-6 at
  0.4 V on the down side at icp 1, where the sink's cascode leaves saturation; the bias cell's outputs
  within 0.5 nV; slow, -40 C, commit 3a27c15 against commit 0811431). In those two DC decks the static codes
  are sources, not kit tie cells, whose diode node has no DC level of its own.
- Not changed: the noise estimate's decks (tools/loop_noise.py, tools/vco_noise.py) run through a Runner
  that is not strict, as before: without a start run, a fallback kept as a note.
