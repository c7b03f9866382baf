# Jitter estimate: operating points without ngspice's fallbacks

**Seen:** the jitter estimate's decks (tools/loop_noise.py, tools/vco_noise.py) ran in a Runner that was
not strict, and at slow (ss, 1.14 V, 105 C) their logs showed gmin stepping in every deck that holds the
pump and its bias cell (loopn_pump_on, loopn_pump_off, loopn_idle, loopn_load and the eleven switch decks
loopn_mm0..10, one fallback an operating point, with "singular matrix" in three of them), in the
divider's and the detector's transients (loopn_div also fell through to source stepping), and in every
operating point of the VCO's forced-state decks (vn_noise 66, vn_probe 128); the VCO's transients and
vn_force converged directly (`signoff sim signoff/pll.toml model --corner slow` at commit cb5948f, model).

**Causes:**
- The forced-state decks fed the tail node and the bank plates with DC current sources (the forcing
  currents that vn_force read) so that those nodes were free for the noise: a current into a node whose
  only DC path is a transistor is what Newton from ngspice's zero start can't solve with the kit's PSP
  models (no limiting). ngspice's .nodeset is one set for a whole deck (it has no control command), and
  these decks run 32 phases' operating points in one deck.
- The decks with the pump and its bias cell: as in the block measurements (the note "Operating points
  without node shunts: a start run, and Newton from its state"), no Newton iteration converges there; the
  detector's transient fell back to gmin stepping even from a start run's state.
- The divider's transient: its dynamic nodes have no DC level of their own (as in the block measurement).

**Fix:**
- vn_noise and vn_probe hold the tail node and every bank plate at the state's voltage through a 1e9 H
  inductor from a DC source (a DC path only; at F_LF its admittance, 1.6e-15 S, is under 3e-6 of a 1 fF
  node's, and ngspice's inductors are noiseless): every forced node is held, so each operating point is
  Newton's own and is the forced state itself; vn_force, which only read the forcing currents, is gone.
  On the before run's states and ISF, every class's c2 and c3 agreed with the former decks' within
  1e-5 (the largest: kvbtail through the ISF, 8.634879 against 8.634879 MHz/V), and vn_noise took 1.5 s
  against 7.2 s, vn_probe 4.6 s against 15.9 s.
- The VCO's transients (state, pushes, ISF kick and reference, vtune load) run after a start run
  (model/blocks.py run_started); the ISF kick run takes the reference's deck as its start run's, so that
  both reach the same operating point.
- The divider's transient runs after a start run of the same circuit with buf's and the divider's pd
  high, the divider's nodes held there through the operating point (.ic), as the block measurement's
  divider deck.
- The decks with the pump and its bias cell (and the detector's transient) take their operating point as
  the end of their own switch-on (power_up ahead of the analysis, loop_noise.powered), retried in other
  steps on "timestep too small" (model/blocks.py switched_on). The block measurement's 300 ns switch-on
  is too short here: the bias cell starts in 0.7 to 1.0 us (the note "Bias cell: vmid settled too slowly
  into the loop filter"), and at 300 ns the pump's net current with up and dn on was -2.42 uA against
  +0.360 uA at its operating point, so the pump's noise came out 22 to 74% off and every switch deck's
  currents 2 to 4 uA off. At 3 us in 10 ns steps it was +0.35998021 uA (gmin stepping's operating point:
  +0.35998029 uA; 10 us: +0.35998023 uA), 1.7 s an operating point: SWITCH_ON_STOP, SWITCH_ON_STEPS.
  The detector's transient keeps its trapezoidal integration after the switch-on (power_up's `option
  method=gear` would otherwise hold for the whole transient): its jitter 0.46084 ps against 0.46086 ps.
- The estimate's Runner (model/noise.py) and the two tools' own are strict: a singular matrix or a gmin
  or source stepping fallback fails the estimate.

**What moved:** the divider's first fb edge after DIV_SETTLE comes one divide cycle later from its
power-down start (10.07 ns against 7.29 ns); its stages' slews are those of the steady cycle, and
div_jitter_s is 0.2276 ps against 0.2474 ps (conservative). The figures of the bench before and after
are in the report of the commit that made this change's run (model, slow).
