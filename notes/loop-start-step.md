# Loop: the start's phase step, chosen with the model

**Seen:** the loop bench started from a reference edge placed 1 ns after the divider's first edge
(1.06 to 1.09 ns at the detector with the receiver's delay) and failed itself under 1 ns. The model
(pll_model.phase_step on each corner's block measurements) put lock 714 to 801 ns after fb's first edge
for that start, and the transistor runs, sized from it, lasted 807 to 943 ns: the longest part of CI.
The modulator's own start is a phase step as well: out of the logic's reset state (every register
cleared) the MASH 1-1-1's pipeline gives ratio 24 for the first four periods, fb's phase against an
ideal divider of 24.3 ramps by -82.3 ps a period, and its open-loop phase then settles 329.2 ps ahead
of where it started (mean over fb edges 50 to 5000; 193 ps rms about that mean; model/mash.py,
bit-exact with rtl/mash111.sv; `mash_lead` in benches/loop.py). The loop sees the sum.

**The lock rows do not need a 1 ns step:** they ask for lock (TIE under 20 ps over the trailing 200 ns)
after a start with a phase error, and model_agreement for the two phase responses within 20% of the
step. A net phase error of at least 250 ps keeps the start large against the modulator's own phase
wander and outside the detector's steeper region within about 150 ps of zero.

**The model's lock after fb's first edge** (model, block measurements of the present cells by
`python3 model/blocks.py CORNER DIR OUT.json`; preset band 21 icp 3 at typical, band 30 icp 3 at slow,
band 11 icp 4 at fast; the model on those parameters by a study script not kept in the repository, its
step_table.txt, on the tree of commit 96d1810, where this note was written). Step: the reference's first edge after fb's first edge at the detector (negative:
before it); net = step + 329 ps.

| step (ps) | net (ps) | typical (ns) | slow (ns) | fast (ns) |
|---|---|---|---|---|
| -80 | 249 | 580 | 533 | 573 |
| -75 | 254 | 587 | 533 | 573 |
| **-65** | **264** | **587** | **540** | **573** |
| -60 | 269 | 593 | 540 | 573 |
| -40 | 289 | 607 | 547 | 580 |
| 0 | 329 | 613 | 560 | 607 |
| +100 | 429 | 647 | 573 | 633 |
| +400 | 729 | 707 | 627 | 687 |
| +1000 | 1329 | 801 | 714 | 761 |

The lock time falls slowly with the net error (about 0.3 ns a ps near 300 ps; the reference period,
6.67 ns, is its resolution). Lock within 600 ns at every corner with a net of at least 250 ps leaves a
window of net 250 to about 280 ps at typical, the slowest corner: the step is -65 ps (net 264 ps;
587, 540 and 573 ns).

**Design failure met:** a step of -40 ps with the receiver's delay taken as a fixed 75 ps gave a
predicted lock of 607 ns at typical (the loop bench's own print, `python3 benches/loop.py loop --corner
typical --dir DIR` on the tree before commit 96d1810, stopped after the print), over the 600 ns; and with the receiver's delay 61.7, 72.7 and 89.6 ps at fast,
typical and slow (the bench's receiver run, on the tree of commit 96d1810), a fixed estimate is off by up to
14 ps, too much for the 250 to 280 ps window. **Fix:** the bench measures the receiver's delay at the
corner in a short run of the same source, resistor and two kit inverters loaded by a detector and a
window monitor as ref_in is in spice/pll.spice (`receiver_deck`, about 6 s), and places the source's
edge that much earlier; the step made is read at the detector (init_phase_error_ps) and the net from
it (start_net_ps); the bench fails under 250 ps.

**The modulator's reset state** (model, the study's own copy of the model with r1 preset at the first
fb edge, its mash_table.txt, on the same tree): r1 at 2^19 puts the settled lead at
192 ps, r1 at 3 x 2^18 at 124 ps, r1 at all ones at 55 ps; the first four periods are 24 whatever the
state (the pipeline), so the early excursion of -329 ps is the same. At an equal net error those states
lock 7 to 26 ns sooner (typical, net 270 ps: 593 ns from reset, 580 with r1 at 2^19, 567 with r1 at
all ones). Not taken: the logic's own cocotb bench checks the ratio sequence against a MASH computed
from a cleared reset state, so the reset state is a change to that bench as well; the start keeps the
logic's reset state (every register cleared) and the step alone moves the net error.

**Run length:** the model's predicted lock for the start made plus LOCK_MARGIN = 120 ns, in whole
reference cycles from fb's first edge, computed at run time (`run_cycles`): 707, 660 and 693 ns at
typical, slow and fast from the table above, against 807 to 943 ns before. The margin: the earlier
transistor runs at slow locked up to about 120 ns after the model's prediction (TIE over the trailing
200 ns 16.7 ps at 0.85 us against a predicted 728 ns, README's loop section) with a settling tail whose
size goes with the step; at a net of 264 ps against about 1.4 ns that tail is five times smaller.

**Transistor runs of the start** (the whole loop bench, transistors (schematic), blocks one at a time):
- typical (`python3 benches/loop.py loop --corner typical --dir DIR` on the tree of commit 13dc245, the
  bench before the detector-state fix, which changes
  nothing there: the detector starts idle at typical): preset band 21, vtune 0.5693 V; the receiver's
  delay 72.7 ps; init_phase_error_ps 65.03 (the step made: -65.03 ps), start_net_ps 264.17; the model
  predicted lock at 587 ns; 106 cycles (713 ns). lock_tie_pp_ps 3.10, ref_spur_dbc -64.86, power_mw
  10.85, step_error_pct 6.95 (18 ps of the 264 ps), final_phase_error_ps 7.0. The TIE over the
  trailing 200 ns, read from the run's waveform at 40 ns steps of the end: 29.6 ps at 520 ns after fb's
  first edge, 18.9 at 560, 11.2 at 600, 6.5 at 640, 4.4 at 680: under 20 ps about 27 ns before the
  model's 587 ns.
- slow, first try (the same at slow, on the tree of commit 13dc245): locked (lock_tie_pp_ps 3.35; under 20 ps from
  about 560 ns after fb's first edge, the model's 540) but step_error_pct 80.5, from a DN flop that
  the operating point left set (notes/loop-start-detector-state.md).
- slow, with the fix (`python3 benches/loop.py loop --corner slow --dir DIR` on the tree of commit
  b10f10c, where this was written): a reference pulse at 0.05 ns cleared the DN
  flop; the filter's nodes at fb's first edge 0.4595, 0.5019, 0.4955 V (preset 0.5021 V); the model
  predicted lock at 527 ns; 97 cycles (655 ns). lock_tie_pp_ps 9.40, ref_spur_dbc -65.86, power_mw
  10.01, step_error_pct 6.55, init_phase_error_ps 64.94, start_net_ps 264.26, final_phase_error_ps
  12.2. The TIE over the trailing 200 ns: 27.9 ps at 460 ns after fb's first edge, 18.0 at 480, 12.1
  at 500, then 7.0 to 9.9 ps to the end: under 20 ps about 47 ns before the model's 527 ns.
- fast, with the fix (`python3 benches/loop.py loop --corner fast --dir DIR` on the tree of commit
  92b4339, where this was written): a reference pulse at 0.05 ns cleared the DN
  flop; the filter's nodes at fb's first edge 0.5974, 0.6370, 0.6197 V (preset 0.6373 V); the model
  predicted lock at 567 ns; 103 cycles (692 ns, 3014 s, 4.35 s a simulated ns). lock_tie_pp_ps 9.92,
  ref_spur_dbc -68.82, power_mw 13.36, step_error_pct 12.70 (34 ps of the 264 ps; the row allows 20),
  init_phase_error_ps 64.82, start_net_ps 264.38, final_phase_error_ps -1.3.
  The TIE over the trailing 200 ns: 22.9 ps at 560 ns after fb's first edge, 16.8 at 600, 12.7 at
  640, 9.9 at 680: under 20 ps from about 580 ns, about 15 ns after the model's 567 ns.
The margin stays 120 ns: the transistors locked 27 and 47 ns before the model at typical and slow and
about 15 ns after it at fast, so 120 ns leaves about 100 ns at the worst corner.
