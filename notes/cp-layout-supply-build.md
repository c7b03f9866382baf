# Pump layout: what the first builds of the supply straps, buses and decap grid failed on

Seen with `HOME=/root make -s layout` and `signoff run -j 2 signoff/cp.toml --only lvs,drc` while
layout/cp.tcl was being redrawn (notes/cp-layout-supply-drop.md), and the last item with the pump bench.

- **M2.e (35 places):** the source plates ended 0.235 um from the generator's Metal2 pads on the gate
  contact rows (0.24 um where a line is wider than 0.195 um over more than 1 um). Fix: the plate stops
  0.175 um inside the diffusion's end (0.245 um from the pads).
- **M3.e (38 places):** the straps started 0.22 um from the gate stub. Fix: 0.38 um from the device's
  middle (0.25 um from the stub's edge).
- **M3.b (1 place):** a vdd strap coming up from row 4 and a vdd stub coming down from row 5 met the bus
  0.09 um apart; the script's stub check passes wires of one net. Fix: the check fills such a gap.
- **lvs, "the ports vdd and vss are shorted":** the first buses doubled in Metal3 and Metal4 ran under the
  other supply's trunk, which is Metal3 and Metal4 too. Fix: under the other supply's trunk a bus runs
  in Metal2 alone.
- **V2.b (4 places, then 1):** the buses' own Via2 patches, and later two straps' Via2 arrays, lay
  closer to each other than the cut space without touching, so Magic cut each region on its own grid.
  Fix: one Via2 array along each bus (between the inner trunks) and none of the straps' own on the bus.
- **Line loads, not a rule:** with the line dummies (MDXD, MDXB, MDUN, MDDN) moved to the left end of
  row 6, so that out's track could reach the spine column past the output devices, the extracted dn
  line carried 56.8 fF against upb's 43.4 (up 46.5, dnb 51.5; C-only extraction by tools/pex.py), where
  the pairs are meant to be within about 3 fF. Fix: the dummies back at the right end, and out labelled
  on its own 24 um track instead of running to the spine column: upb 43.2, dn 47.1, up 41.5, dnb 43.5 fF.
- **The pump bench's hold check at fast, sample 8:** with the layout of commit 42638ce, `signoff sim -j 2
  signoff/pll.toml pump --corner fast` stopped at sample 8: "the filter's input was at 0.7441 V, not the
  hold 0.7360 V (more than 8.0 mV off)", at vthi, pin offset -14.5 ps (the layout of 0811431 gave 7.9 mV
  there, design run `python3 benches/pump.py --corner fast --seed 8 --cells DIR`). The cause is the one
  in notes/pump-static-hold-start.md (the first dn pulse after the idle start must first pull the
  cascode node xn down); the new layout added about 0.65 fF from xn and 1.4 fF from ncs to the vdd MIM
  plates above row 6, and 1.1 fF from ncs to MTN's vmid track (taking those out of the netlist gave 7.9
  mV). Fix: xn on the middle stripe of each two-finger MON half (it was on the two outer ones, the
  larger junction), as it already was on MONC's: 6.7 mV at that sample, and every sample of all three
  corners runs (the ranges in notes/cp-layout-supply-drop.md). Moving MTN to the far side of MQNS instead
  gave 8.3 mV (out's track 31.5 um).
