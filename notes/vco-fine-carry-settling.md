# vco bench: the 5-bit fine bank read as not monotonic after its middle carry at the slow corner, 105 C

**Seen:** `python3 benches/vco.py --corner slow --temp 105 --dir DIR` on the 5-bit fine bank (fine[4:0],
middle code 16, CF 24.45u; transistors, schematic) failed: "fine bank not monotonic on band 30 at 0.6 V,
corner slow, 105 C: code 16 3.653791 GHz -> code 17 3.653650 GHz". The steps of the sweep (codes 0 to
31 in turn, each read 3 to 5 ns after its change) were about 0.042% each but 0.090% into code 16 and
-0.004% into 17; likewise 0.057% into code 8 and 0.028% into 9, 0.056% into 24 and 0.030% into 25. The
same bench at the other five corners and temperatures passed, with the same pattern smaller (typical,
27 C: 0.0399% into 16 and 0.0309% into 17 at band 16).

**Cause:** a change that switches many units at once leaves the frequency away from its settled value
for several ns, longer than the 3 ns that the bench (and model/blocks.py's fine table) waited after a
fine change. A design deck on the same cells (band 30, slow, 105 C, 0.6 V, codes 14, 15, 16, 17, 18, 17,
16, 15, each held 16 ns, the frequency read in 2 ns slices; the bench's own deck function) gave after
15 -> 16: 3.654118, 3.655580, 3.652649, 3.652126, 3.652032 and from 10 ns on 3.652018 to 3.652026 GHz,
so 0.1% high at 2 to 4 ns, 0.017% at 4 to 6 ns and within 0.0004% from 8 ns on; after 16 -> 15, 0.45%
high in the first 2 ns and within 0.0004% from 8 ns on; after 16 -> 17 (one unit) 0.004% high at 2 to
4 ns and 0.0007% at 4 to 6 ns. The settled codes rise at every step: 15, 16, 17, 18 at 3.650430,
3.652018, 3.653573 and 3.655128 GHz (0.0435, 0.0426 and 0.0426%). The frequency settles as the plates
of the units that turned off rise through their weak pull-ups (0.15u/2u) to the level at which they
are held (the same deck saving the plates, codes 15 -> 16 -> 15: bit 4's plate x4 at a mean of 0.58 V
2 to 4 ns after 15 -> 16, 0.97 V at 4 to 6 ns, 1.08 V at 6 to 8 ns and 1.12 to 1.13 V from 8 ns on,
a time constant of about 2 ns; bits 0 to 3's plates after 16 -> 15 alike; the plates turned on are at
0 V within 2 ns); while those plates are low the frequency stands above its settled value. The 4-bit
bank had the same at its middle carry 7 -> 8, about half as large (8 units off instead of 16): 0.0567%
into code 8 and 0.0299% into 9 against about 0.044% elsewhere (slow, 105 C, band 31; `python3
benches/vco.py --corner slow --temp 105 --bands 0,31 --dir DIR` on the tree of commit 59d1f23), so its
fine_unit_max_pct of 0.0567% there was the carry's settling, not a unit.

**Fix:** model/blocks.py's fine_settled holds every window whose fine code switches four units or more
from the window before (prev ^ code >= 4: the carries into bit 2 and above, 16 -> 0, 31 -> 16, the loop
bench's 17 -> 15) for at least FINE_CARRY_WINDOW, 10 ns with 8 ns of settling; the vco bench's fine deck
(8 such windows of its 32; deck 2 225 ns instead of 185) and the model's fine table (VcoPlan) use it.
The vco bench rerun with it at every corner at -40 and 105 C and typical at 27 C passed: the bank rose
at every code, each step 0.030 to 0.045% (at slow, 105 C, band 30: 0.0403 to 0.0450%, 0.0422% into
code 16 and 0.0440% into 17), with no larger step at a carry.

**Not measured:** in the loop the drift tracker's steps meet the same settling (a carry is crossed
when it steps down from the middle code, or up through 23 -> 24); the frequency's excess over those ns
is a phase step at the output (the excess summed over the deck's 2 ns slices: 0.012 cycle, about 3 ps,
after 15 -> 16 and 0.039 cycle, about 11 ps, after 16 -> 15, at slow, 105 C), which the model's fine
steps (each code's settled offset, taken at once) do not hold.
