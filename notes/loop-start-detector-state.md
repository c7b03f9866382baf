# Loop: the detector's DN flop left set by the operating point

**Seen:** the loop bench at slow with the new start (the reference 65 ps before fb's first edge, net
264 ps; `python3 benches/loop.py loop --corner slow --dir DIR` on the tree of commit 13dc245,
transistors (schematic)) locked (lock_tie_pp_ps 3.35) but
gave step_error_pct 80.5: the transistor run's output time error rose by 21, 46, 71, 96 ps at the first
reference edges, where the model's stayed within 3 ps, peaked at 343 ps at 193 ns (the model's
trajectory has no overshoot there) and settled 10 ps from the model's. vtune fell from its preset
0.502 V to 0.454 V before fb's first edge (8.4 ns) and to 0.347 V at 20 ns; the model's stayed at
0.50 V. The typical run (`python3 benches/loop.py loop --corner typical --dir DIR`, the same tree) showed none of it (vtune 0.565 to 0.594 V
before fb's first edge; step_error_pct 6.95).

**Cause:** at slow the divider's output fb is high at the operating point, and a D flop clocked by a
high input holds Q = D there: the detector's DN output starts set (v(xpll.dn) = 1.14 V at t = 0 in the
start run with the detector's outputs saved: the bench's start deck edited, on the tree of commit
c67bd73, where this was written), so the pump sank its
current from t = 0 until the first reference edge reset it: cpout fell from 0.502 to 0.112 V by fb's
first edge, a charge of about 0.6 pC that the model's start (every filter node at the preset, the
detector reset) does not have. An `.ic` of 0 V on xpll.dn and xpll.up does not help: DN rises again
within 0.4 ns (the flop's own state holds; the same deck with the .ic, on the same tree). Which state the operating
point picks depends on the divider's cells and the corner (the TSPC nodes have no unique DC state), so
the earlier sign-off runs may have had the same start at some corners: their step was then larger than
the 1.07 ns they measured at the detector.

**Fix:** the start run saves the detector's outputs. Where DN is set at t = 0 and UP is not, the start
runs again with one reference pulse at 0.05 ns ahead of the periodic train (a second source in series
with the train's, a bench stimulus through the same 50 ohm and receiver), whose edge sets UP and so
resets both flops; the main run has the same pulse. Where UP is set at t = 0 and DN is not, no
reference edge can clear it and the bench fails. In every case the detector must then be idle (UP and
DN under vdd/2) from 2 ns after the pulse (from t = 0 without it) until 0.2 ns before fb's first edge,
or the bench fails. (A first try with 1 ns failed the slow corner's start: there ref_in rose at
0.14 ns but UP only at 0.81 ns, and both flops were reset at 1.19 ns; `python3 benches/loop.py loop --corner slow --dir DIR` on the
tree of commit c67bd73.
The DN flop is then on for 1.2 ns from t = 0, a charge the filter's node voltages at fb's first edge
carry into the model.) The model starts from the filter's three node voltages at fb's first edge read
from the start run (cpout, xpll.xlpf.z, vtune) instead of the preset on all three, so a start that
has drawn them anyway (the clearing pulse's short DN, the VCO's start-up) is the model's too.

**Seen with the detector of semi-static flops (xschem/pfd.sch):** its flops also hold either state at
DC, so with ref held low the operating point may leave the UP request on, which no reference edge can
clear before the first one (the pump would source until fb's first edge, and that reference edge's
phase would be lost); in short design runs of the fast deck with that .ic removed, UP came out set and
vtune rose from 0.64 to 0.83 V in 9 ns (the bench's fast deck edited, not kept in the repository, on
the tree of commit 2fae389, where this was written). **Fix:** the deck gives the
UP flop its armed, idle state as an initial condition (au and bu at vdd, su at 0: .ic, released when
the transient starts), and the bench fails if the netlist's pfd has no such nodes
(check_detector_nodes). The DN side is left to the clearing pulse above, since with fb high at the
operating point its idle state is not the armed one.
