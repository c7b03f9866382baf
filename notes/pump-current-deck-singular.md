# Pump current decks: "singular matrix" at the fast corner

**Seen:** the pump bench's current decks (benches/pump.py --currents: bias cell and cp, each switch held
on by kit tie cells, the output held by a source) stopped at the fast corner with the output at 0.35,
0.45 and 0.5 V: ngspice printed "Warning: singular matrix: check node xbias.d18", then solved the
operating point by gmin stepping, and the bench, which treats the warning as a failure, stopped. At 0.6 V
and with up held on it did not happen (fast, -40 C, icp 3, the schematic before the redesign; the
bench's decks re-run by hand in ngspice, on the tree before commit c8a8479, where this note was
written).

**Cause:** a floating net at the solver's first guess, not in the pump or the divider that ngspice named.
The decks tied the logic pins (and the bias cell's pd) to the nets `one` and `zero`, each driven by a
kit tie cell alone. Every node starts at 0 V, where the tie cells' output transistors are off, so
`zero` and `one` are joined to nothing but gates (cp's logic inputs, the bias cell's pd): a row of the
first Newton matrix with no conductance. Where elimination reached it first it named a node of the bias
cell's divider (d18). The same deck with pd and the logic pins on the rails runs clean at those points
(that deck edited by hand: no warning, the same down current, 109.19 uA at 0.35 V).

**Fix (bench):** the pump's current decks are now one deck, benches/pump_dc.py (pump.py --currents calls
it): every logic pin on a rail, no tie cell, and the bias inputs made from the bench's 25 uA reference
by kit transistors as the bias cell's output mirrors make them (no bias cell in the deck). pump.py's bias
deck (the window levels) ties its pins to the rails too. pump_dc.py at fast, -40 C (`python3
benches/pump_dc.py --corner fast --temp -40 --rundir DIR` of commit c8a8479 on the schematic before
the redesign, through `--cell FILE`): no warning at any point.
