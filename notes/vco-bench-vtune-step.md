# vco bench: a fast vtune step stopped the bands deck at the slow corner, -40 C, on a high-Q coil

**Seen:** `python3 benches/vco.py --corner slow --temp -40 --dir DIR` on the tree of commit af9b65f (the
coil then with its resistance's temperature coefficient, so Q 16.7 at slow, -40 C, and a single-side
swing of about 0.52 V on band 31) stopped in the bands deck: "doAnalyses: TRAN: Timestep too small;
time = 3.29199e-07, timestep = 6.25e-24: trouble with node "vt#branch"", on the step of vtune from 0.3
to 0.6 V that the deck made in 50 ps (band 29's second window). The same bench at the other five
corners and temperatures ran (transistors, schematic).

**Cause:** the bench's vtune source stepped every change in 50 ps (12 V/ns for a 0.6 V step); the
varactor's charge moves with vtune, and with the larger swing ngspice's step control could not follow
the source's corner. The stress deck had met the same with a 0.6 V step (its comment), and there vtune
had been slowed to 0.5 ns a step.

**Fix:** benches/vco.py's deck slews vtune at 1 V/ns at most (VT_SLEW: each change takes
|change| / 1 V/ns, at least the former 50 ps), so a 0.3 V step takes 0.3 ns of a vtune window's 1 ns
of settling and a 0.6 V step 0.6 ns of a band window's 4 ns. The rerun passed (commit b526907); the
coil's coefficient was then taken back (notes/coil-temperature-coefficient.md), and the clean-clone CI
run of commit a9a3f47 ran every corner and temperature with the slew limit (the vco bench's figures
moved by at most 0.00012 GHz on fmax and 0.5 % on overlap_min_pct against commit d094a8e's run).
