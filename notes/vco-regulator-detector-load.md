# VCO regulator: the detector's gate load lowered the VCO's frequencies

**Seen:** with the amplitude regulator in vco_core, the VCO ran 0.2 to 0.4% slower than the former
fixed-tail VCO at the same band, fine code and vtune at the slow and fast corners (band 31, vtune 0.9 V,
fine 0 at the slow corner, 105 C: 3.6771 against 3.6907 GHz; design runs of the stress deck of
benches/vco.py with the bias cell's tail, a design script not kept in the repository, on the tree of
commit e01b9fc): the vco bench's fmax at the slow corner, 105 C, was 3.6998 GHz before, 0.26% above the
3.69 GHz limit.

**Cause:** the detector's followers MF1/MF2 (8u/0.13u) put their gate capacitance on the tank (about
10 fF a side with their overlaps), and the smaller swing that the regulation gives does not raise the
frequency enough at the slow corner to make up for it.

**Fix:** the coarse bank's fixed capacitor CF 24.6u x 24.6u instead of 24.7u (about 7 fF less between
outp and outn). The vco bench then gave fmax 3.70265 GHz at the slow corner, 105 C, and fmin 3.48904 GHz
at the fast corner, -40 C (`python3 benches/vco.py --corner C --temp T --dir DIR` at commit fcd7f76,
transistors (schematic)).
