# logic: the band search left vtune up to one coarse step above vmid

- Seen: the band search kept the highest band whose count at vmid was at most its target, so the loop
  settled with vtune from about one count below vmid to one coarse step (at most 0.5%, about 0.15 V at
  typical) above it, and could start above vthi (the bias cell's text on the window).
- Cause: the rule used only the kept trial's count, although the search had also counted the band above
  it (the last trial judged fast is always that band).
- Fix: rtl/band_search.sv keeps the last fast trial's count and code too and ends on whichever of the two
  bands has its count nearer 512 (a tie keeps the lower band); when no trial was kept, band 0 is counted
  once more (as before) and compared with band 1 the same way. No extra window is needed. CALCNT is now
  the chosen band's count. The twin follows (tests/test_logic_twin.py: the nearest band on synthetic
  oscillators, ties, band 0 against band 1, random monotonic counts), the RTL matches it cycle for cycle
  (tests/test_logic_rtl_twin.py), and the logic bench's cold starts check that neither neighbour is nearer
  the target at vmid by more than one count: at N = 23.4 band 11 is -0.071% at vmid, bands 10 and 12
  -0.461% and +0.324%, and vtune sits 23.2 mV above vmid in lock; at N = 24.6 band 23 is -0.265%, bands
  22 and 24 -0.673% and +0.164%, vtune 74.2 mV above vmid (`python3 benches/logic.py`, model with the
  logic, the model's block parameters of tests/cases/model_typical.json, on the tree of commit 1718475).
- Limit: the counts' own quantisation (one edge in 512, 0.195%) is about half a coarse step, so two bands
  within one count of a tie cannot be told apart: at N = 24.6 band 24 lies 0.10% nearer the target at
  vmid, but CALCNT reads 511 for band 23, and band 24's count was then 513 (512 would have kept it), a
  tie at one edge either side, which keeps band 23.
