# Bias cell layout: the pump bench's samples moved with the extracted bias cell

**Seen:** the pump bench (static phase error under mismatch, ten samples) at the slow corner, with the bias cell's
extracted layout (an uncommitted copy of signoff/pll.toml with the cell's layout key;
`signoff sim ... pump --corner slow -j 1`) against the schematic as it stood before the layout, with its wire
loads (`signoff sim signoff/pll.toml pump --corner slow -j 1` on the tree before commit a0c03e1; each
layout below on the script of the commit named, through that copy of signoff/pll.toml):

| bias cell | static phase error, 10 samples | sigma | layout/bias.tcl of commit |
|---|---|---|---|
| schematic, wire loads | -25.2 to +17.0 ps | 15.7 ps | (schematic before a0c03e1) |
| extracted, first clean layout (1045 fF of wiring) | -13.1 to +16.6 ps | 9.5 ps | e271107 |
| extracted, tracks trimmed (918 fF) | -13.2 to +15.6 ps | 9.2 ps | 1ae09bb |
| extracted, RC beside MN2 (916 fF) | -13.0 to +16.4 ps | 9.5 ps | c52ba75 |

All inside the row's +-30 ps. Sample by sample the schematic and the
layout differ by up to 23 ps and change sign; the three layouts differ by under 1.5 ps.

**Cause:** not the bias cell's operating point: in every sample the window ends and mid-rail that the bench
prints agree within 0.5 mV (sample 1: vtlo 0.4769 / 0.4772 V, vmid 0.5715 / 0.5718 V, vthi 0.6664 /
0.6666 V, last layout / schematic). The extracted cell holds 76 PSP instances (one a finger, dummies
included) where the schematic has 19, so the seeded mismatch draws of a sample fall on other devices, and
sample k of one run is not sample k of the other. The spread, not the sample, is what compares.

**Also seen:** the bench took 17.6 min on one core with the extracted cell against 12.2 min with the
schematic (the cell's 57 more PSP instances and 290 wiring capacitors).

**Fix:** none needed; the row is met both ways. The ten-sample figure will move this way whenever a cell
of the pump bench gains or loses instances.
