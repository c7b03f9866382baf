# Model: the block runs' tuning curve and the closed loop's own oscillator

**Seen:** the closed loop's oscillator ran above the model's tuning curve at the preset: 503 ppm at
fast (about 1.8 MHz; the loop then locked 15.7 mV below the preset), 228 ppm at typical (7.2 mV),
123 ppm at slow (4.5 mV), in the CI run of commit 8e16d3c. At fast the model's and the transistors'
output phase responses then parted from the first edges (41.4 ps at 147 ns).

**What was measured** (fast corner, commit 0811431's cells, transistors (schematic; cp and bias
extracted), band 11, fine 8, vtune 0.637 V; decks that hold one setting from the operating point
for 60 ns, made from model/blocks.py's VCO deck with one change each, design runs not kept in the
tree; the oscillator's frequency from 4 ns windows after it had settled, against the block
measurement's curve of that time). The first 10 to 70 ns of a short loop run (`python3 benches/loop.py
loop --corner fast --dir DIR --cycles 10` at commit 0811431), its clk edges counted against the
curve along the run's own vtune (loopmeas.vco_offset_ppm), ran +321 to +397 ppm above that curve.

| change from the block deck of 0811431 (ideal source on vtune, 5 ps steps, bands and vtune stepped in one transient) | frequency against that curve |
|---|---|
| none, but one setting held from the operating point (no band or vtune step before it) | +172 ppm |
| the same with the loop's loads on buf (the divider, 50 fF clock pins, the wire) | +173 ppm |
| the same with 5.4 ps steps, the loop deck's own largest step | +62 ppm |
| the same with 2.5 ps steps | +692 ppm |
| the loop's filter cell and wire load on vtune, 5.4 ps steps | +347 ppm (the varactors' node then carries a 40.8 mV peak-to-peak ripple at twice the output frequency) |
| the same, the source also through 1 kohm / 300 ohm / 200 ohm straight to vtune | +349 / +355 / +355 ppm |

Against the settled curve of the last rows (7 to 11 points of one band, each held 8 to 10 ns), the
loop run above is within -3 to +23 ppm over 14 to 74 ns, where its vtune moved from 0.649 to 0.591 V.

**Cause** (four parts; the supply, shared with the pump and the bias cell through ideal sources in
both, and the temperature, the same `.temp` in both, play no part):
1. vtune's source. The block runs held vtune with an ideal source. In the loop the varactors' node
   carries the filter's C3 and the wire (25 ohm at 7.3 GHz), and the varactor pair's common-mode
   current at twice the output frequency leaves a 40 mV ripple there, which raises the frequency by
   about 285 ppm at fast.
2. The integration step. Under trap an LC oscillator runs slow by about (2 pi f h)^2 / 12: halving the
   step raised the frequency by 520 ppm. The block runs took at most 5 ps, the loop deck 5.4 ps
   (50 steps a cycle at 3.7 GHz): 110 ppm between the two.
3. Settling. A window measured 2.7 ns after a band change and 0.35 ns after a vtune step read the
   frequency still moving (after a band change 24 to 67 ppm low 2 to 3 ns on; after a 0.15 V step
   through the filter's impedance over 1000 ppm in the first nanosecond).
4. The model's curve. pll_model fits a cubic to each band's five points, 0.15 V apart, by least
   squares; on the settled points of band 11 the fit misses them by up to 147 ppm, and any curve
   through five points that far apart misses the settled curve between them by 20 to 100 ppm (at
   0.5 to 0.8 V), where the varactor's curve bends near 0.45 V.
5. The loads on the buffer's outputs: the block runs gave clk and clkb 20 fF each, the loop gives them
   the ADC's 50 fF clock pins, clk its wire and the divider. At fast that moved the tank by 1 ppm; at
   slow (band 29, vtune 0.636 V, held 20 to 50 ns, same deck otherwise) by +13.1 ppm with the pins and
   the wire and +17.7 ppm with the divider as well: the slow buffer passes its load back to the tank.

**Fix** (model/blocks.py's VCO measurement; the loop deck is unchanged):
- The VCO deck drives vtune as the loop does: the loop's filter cell (lpf) with spice/pll.spice's wire
  load on the varactors' node, the source on the filter's input and through 200 ohm (VTUNE_RS) on
  vtune itself, so that a step settles within a nanosecond (200 ohm against C3's 25 ohm changes the
  node's impedance there by 0.8%).
- The VCO deck takes the loop deck's own largest step (VCO_STEP = 1/(50 x 3.7 GHz)).
- The VCO deck loads buf as the loop does: the clock pins' 50 fF on clk and clkb and spice/pll.spice's
  wire on clk; the preset band's run (below) has the divider itself too (its dynamic nodes held at the
  operating point as in the loop deck; 2.5 times the run's cost, so the table's runs leave it out: 4.6
  ppm at slow).
- The table's windows: 2 ns after a vtune step (1.1 ns of settling) instead of 1.25 ns, and the first
  window from 8 ns instead of 4 (the start-up settles within 10 ppm by about 12 ns). Its five points
  of band 11 then lay 10 to 44 ppm below the settled ones.
- The loop bench measures the preset band again (blocks.measure_band) on a grid of seven points over
  the span of vtune that the model's start runs through on the table, 20 mV beyond each end: the band
  held from the operating point (reached by Newton's method alone from the node voltages of a run of
  the operating point by itself, as the loop deck's), 8 ns of settling for the first point and 2 ns after each step of
  about 20 mV, 3 ns measured each (the scatter of one point is about 4 ppm). The model that sizes the
  run and that the transistors are compared with takes this curve; at fast its cubic meets the seven
  points within 14 ppm and a point measured apart (0.637 V, 40 ns held) within 4 ppm.
- The loop bench prints the oscillator's offset against the model's curve: vco_offset_ppm over the
  rows' window (the last 200 ns, at the lock voltage), vco_offset_run_ppm from 20 ns to the end, and
  in a comment line the same window against the five-point table's curve.

The figures of each corner's whole run: notes/loop-start-step.md.
