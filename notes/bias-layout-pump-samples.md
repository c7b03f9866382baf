# Bias cell layout: the pump bench's samples moved with the extracted bias cell

**Seen:** the pump bench (static phase error under mismatch, ten samples) at the slow corner with the bias cell's
extracted layout (an uncommitted copy of signoff/pll.toml with the cell's layout key;
`signoff sim ... pump --corner slow -j 1`, run /work/runs/w6-bias/pll/pump_ext_slow) against the schematic as
it stood before the layout, with its wire loads (run /work/runs/w6-bias/pll/pump_sch_slow):
extracted -13.1 to +16.6 ps (sigma 9.5 ps), schematic -25.2 to +17.0 ps (sigma 15.7 ps); both inside the
row's +-30 ps. Sample by sample the two differ by up to 23 ps and change sign.

**Cause:** not the bias cell's operating point: in every sample the window ends and mid-rail that the bench
prints agree within 0.5 mV (sample 1: vtlo 0.4770 / 0.4772 V, vmid 0.5717 / 0.5718 V, vthi 0.6667 /
0.6666 V, extracted / schematic). The extracted cell holds 76 PSP instances (one a finger, dummies
included) where the schematic has 19, so the seeded mismatch draws of a sample fall on other devices, and
sample k of one run is not sample k of the other. The spread, not the sample, is what compares.

**Fix:** none needed; the row is met both ways. The ten-sample figure will move this way whenever a cell
of the pump bench gains or loses instances.
