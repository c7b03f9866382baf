# Loop: the start's reference step, chosen with the model

**Seen:** the loop bench started from a reference edge 65 ps before the divider's first edge at the
detector. The modulator's own start is a phase step as well: out of the logic's reset state (every
register cleared) the MASH 1-1-1's pipeline gives ratio 24 for the first four periods, fb's phase
against an ideal divider of 24.3 ramps by -82.3 ps a period, and its open-loop phase then settles
329.2 ps ahead of where it started (mean over fb edges 50 to 5000; 193 ps rms about that mean;
model/mash.py, bit-exact with rtl/mash111.sv; `mash_lead` in benches/loop.py). The loop saw a net of
264 ps, most of it the modulator's, and step_error_pct divided by that net: the reference step by
itself was small against the modulator's phase wander at the detector, and the same differences were
19.6, 37.7 and 63.7% of it at typical, slow and fast (CI run of commit 8e16d3c).

**Rule now:** the reference step by itself is at least 250 ps in size (STEP_MIN), and the net, step
plus the modulator's lead, too (NET_MIN), either sign; step_error_pct is the largest difference of the
two output time-error trajectories as a share of the reference step (the row's definition), and
step_error_net_pct the same against the net. The bench fails a start short of either floor.

**The model's lock after fb's first edge** (model: pll_model.phase_step on each corner's block table,
model/blocks.py measure() at the corner's temperature as the loop bench makes it, with the VCO deck of
commit a445c7d; the preset on every filter node; presets band 21 icp 3 at typical, band 29 icp 3 at
slow, band 11 icp 4 at fast). Step: the reference's first edge after fb's first edge at the detector
(negative: before it, fb behind); net = step + 329 ps.

| step (ps) | net (ps) | typical (ns) | slow (ns) | fast (ns) | the output's excursion, fast (ps) |
|---|---|---|---|---|---|
| -65 (before) | +264 | 587 | 507 | 573 | 0 to +276 |
| -260 | +69 | 453 | 446 | 440 | -15 to +66 |
| -580 | -251 | 526 | 459 | 513 | -281 to -3 |
| **-600** | **-271** | **546** | **466** | **526** | -302 to -3 |
| -620 | -291 | 553 | 473 | 546 | -324 to -3 |
| +250 | +579 | 687 | 540 | 660 | 0 to +617 |
| +300 | +629 | 694 | 547 | 667 | 0 to +671 |

A step of the lead's own sign makes the net the sum: +250 ps runs 87 ns longer at fast than the former
start (about 7 minutes of CI's critical path at 4.78 s a simulated ns). A step against the lead of
just 250 ps leaves a net of 69 ps, under the modulator's wander, and the output moves by tens of ps:
shortest, but no real step response to compare. A step of 600 ps against the lead keeps both the step
and the net over 250 ps (net -271 ps, 21 ps of room for the step's placement, which the receiver's
measured delay holds within 0.2 ps), moves the output by about 300 ps, and locks sooner than the
former start at every corner. **Chosen: STEP_TARGET = -600 ps.**

**Run length:** the model's predicted lock (on the preset band's own fine curve, which the loop bench
measures beside its start run; notes/model-vco-table-vs-loop.md) plus LOCK_MARGIN = 120 ns, in whole
reference cycles from fb's first edge, computed at run time: 100, 97 and 88 cycles (667, 647 and 587 ns
after fb's first edge) at fast, typical and slow in the runs of notes/loop-model-agreement.md, against
693, 707 and 660 ns from the former start: the fast run, CI's critical path, is 26 ns shorter (about
2 minutes at 4.78 s a simulated ns). The transistors locked 46 to 66 ns before the model's prediction
in those runs, so the margin could be cut (60 ns would save about 5 minutes of CI at fast); it is kept
at 120 ns until CI's own runs of the other blocks' changes have shown the same.

**Transistor runs:** notes/loop-model-agreement.md (`python3 benches/loop.py loop --corner CORNER --dir
build/sim/loop.CORNER` at commit a1093cc): step_error_pct 2.15, 2.62 and 3.53% of the 600 ps reference
step at fast, typical and slow (4.77, 5.80 and 7.82% of the net).

**The modulator's reset state** (model, earlier study on the former cells): r1 at 2^19 puts the
settled lead at 192 ps, r1 at 3 x 2^18 at 124 ps, r1 at all ones at 55 ps; the first four periods are
24 whatever the state (the pipeline). Not taken: the logic's own cocotb bench checks the ratio
sequence against a MASH computed from a cleared reset state; the start keeps the logic's reset state
and the reference step alone sets the start.
