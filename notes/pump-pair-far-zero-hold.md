# make pump-pair: the run without the charge-removal transistors stopped on the bench's hold check

**Seen:** `make pump-pair` (the pump bench at typical on the pump as designed and on a copy without MRN
and MRP, tests/cases/no_charge_removal.patch) stopped in its second run: "the filter's input was at
0.5154 V, not the hold 0.5016 V (more than 8.0 mV off)". The same failure in a design run of
`python3 benches/pump.py --corner typical --rundir DIR --cells DIR` on the patched copy, at commit
0811431 (transistors, schematic, icp 3, vtlo). So the README's +13.4 against +87.7 ps, from a pump of
commit 21e6b38, could not be made again.

**Cause:** without charge removal the present pump's zero lies near +290 ps, not near the +15 ps
about which the bench's search starts (+30 fC a cycle into the filter at +5 ps). From the circuit (not
measured node by node): with nothing to clear pcs and ncs when the switches open, MOP and MON keep
conducting until those nodes have drained to their cut-off, and the up side's share of that charge is
the larger. The search stepped outward to +164 ps (+12.0 fC a cycle) and +324 ps (-3.2 fC), and its one
refinement ran +290.78 ps (-0.08 fC), so the two points nearest the zero were +164 and +290.78 ps. The
point at +164 ps puts its own 12 fC a cycle into the filter during the settling cycles, so its window
opened with the filter's input 13.8 mV above the hold; the hold check rightly refused that pair. Longer
settling was not tried: with a net charge every cycle the filter's input moves further from the hold
the longer it settles, so it would not bring that point to the hold. The points next to the zero opened 2.0 to 2.4 mV off.

**Fix (bench):** where a point of the pair that gives the zero opened its window more than 8 mV off the
hold, up to HOLD_REFINES (2) more runs go to the pair's interpolated zero (or 3 ps beyond it towards the
far point, where the estimate falls next to a measured point), so that the pair becomes two points next
to the zero, each at the hold; the check and its 8 mV are unchanged, and the bench fails if the pair
still does not start at the hold (tests/test_pump_bench.py: a pump with its zero at +290 ps runs
through, and fails with no further run allowed). A run whose pair already starts at the hold runs as
before: the row's 30 samples at icp 3 give the CI run's figures (notes/pump-bench-loop-code.md). Here one
more run at +287.03 ps (+0.26 fC) gave the pair +287.03 / +290.78 ps and the zero +289.89 ps.
`make pump-pair` now runs every corner and both codes of the band-to-icp table (README, "The
charge-removal pump, measured").
