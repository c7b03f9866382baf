# Bias cell: the start-up's release and what it takes cold (tried again; not kept)

The release of notes/bias-start-up-cold.md (MNS at 4u/2u, MN1's length) was put back into the cell and
what it takes from the pump and the VCO's tail was put back with the bias cell's mirror ratio and the
band-to-icp table. It works in the model only with a table that changes band 16's code, which the logic's
reset code (rtl/uvula_ctrl.sv) must follow, and no tail ratio satisfies both ends of the slow corner, so
the cell keeps MNS 2u/0.13u and MP4 m=4. All figures are transistors (schematic) unless said "model";
design runs of scripts not kept in the repository, on the tree of commit 3420bb3, where this note was
written.

**The release itself works.** MNS 4u/2u: MNI carries under 0.11 pA at all nine corner and temperature
points (-40, 27, 105 C), so under 1% of the reference; the reference (MN2's current) is then 17.8 /
23.4 / 31.5 uA at typical, 14.8 / 19.6 / 26.5 uA at slow and 21.4 / 28.0 / 37.6 uA at fast, at
-40 / 27 / 105 C (satleak.py). bias_start (benches/bias_dc.py): 875.8 / 996.4 ns at
typical, 758.2 / 998.8 ns at slow, 831.8 / 859.8 ns at fast, at -40 / 105 C (with MP4 m=5),
within the row's 2000 ns.

**What it takes cold.** MNI fed vbp's diode MP2 besides MN2, so the cell's outputs carried Iref plus
MNI's share: without it the pump's current at icp 3, 0.6 V falls from 107 to 72 uA at typical, -40 C,
from 87 to 59 uA at slow and from 115 to 88 uA at fast, by 24 to 32% (satleak.py, without and with it), and
the VCO's tail by the same.

**Failures met on the way:**
1. The release alone (MP4 m=4, table as it stands): the model finds no preset at fast, -40 C and at
   typical, -40 C ("no band reaches 3.6450 GHz", loop_dynamics: "no measured band reaches 3.5100 GHz";
   runs loop/R, model/blocks.py's measure at that temperature), and the VCO's swing on band 31 at
   vtune 0.9 V at slow, -40 C is 0.221 V a side (from 0.338 V; swing/R_slow_-40,
   `benches/div.py --vco-swing`). Cause, as in notes/bias-start-up-cold.md: the smaller swing bends the
   tuning curves, and the model's cubic fit then falls at one end of 0.3 to 0.9 V (at slow, -40 C, with
   m=5, every band's fit falls by 7 to 27 MHz/V at 0.9 V), so no band counts as covering.
2. MP4 (the tail's reference) from 4 to 5 units: fast, -40 C and typical, -40 C find their preset, slow,
   -40 C does not (same cause); swing at slow, -40 C 0.284 V, at fast, 105 C 0.812 V (from 0.686 V;
   runs loop/T5, swing/m5_*).
3. MP4 5.5 units (11 x 8u/2u): every cold point finds its preset (slow, -40 C band 29) but at slow,
   105 C the highest band no longer reaches the top of the output range (band 31's fit ends at 3.6831
   GHz, 3.6835 GHz needed; run loop/F): the larger swing lowers the frequency. MP4 5.25 units (21 x
   4u/2u): slow, -40 C finds its preset (band 29), slow, 105 C fails the same way (3.6850 GHz not
   reached; run loop/M525). Swing at 5.5 units: 0.316 V (slow, -40 C) and
   0.869 V (fast, 105 C); at 6 units 0.346 and 0.916 V (`python3 benches/div.py --vco-swing CORNER TEMP DIR`
   on each variant). So the tail ratio
   that the slow corner needs cold (over 5) and the one it allows hot (under 5.25) barely meet, if at
   all, and any of them raises the fast corner's hot swing by 0.13 to 0.23 V, where the coarse bank's
   devices are already beyond the kit's rating.
4. The larger tail lowers the VCO's gain at every temperature (typical, band 16: 130 MHz/V with 5 units
   and 114 MHz/V with 5.5 at -40 C, 75 and 63 MHz/V at 105 C, 81 MHz/V with 5.5 at 27 C; model, runs
   loop/T5 and loop/F), and a ratio raises the tail at 27 and 105 C as well, so the loop's bandwidth at
   code 3 falls below the row there: with 5.5 units band 16 at code 3 gives 0.86 to 0.89 MHz at typical, 27 C, 0.94 MHz at
   typical, 105 C, 0.88 MHz at typical, -40 C and 0.89 MHz at fast, 105 C (model, run loop/F, table.py).
   The table fixes every band but 16 (bands 0..12 codes 6 and 7, 13..20 code 5, 21..31 code 4); band 16
   needs code 5, and tests/test_logic_rtl.py holds ICP_TABLE_RESET[16] equal to the logic's reset code
   in rtl/uvula_ctrl.sv (`icp <= 4'd3`), outside this block. With band 16 at 5 the model gives 1.069
   to 1.776 MHz and 69.1 to 73.8 deg over fast -40 / 105, typical -40 / 27 / 105 and slow -40 C (all
   inside 1.024 to 1.929 MHz; model, run loop/F), slow 105 C failing as in 3.

**Why the cell keeps MNI on cold:** the release needs, together, a tail whose current does not fall cold
and does not rise hot (a mirror ratio raises it at every temperature), and a table whose band 16 differs
from the logic's reset code. A temperature-shaped reference (the old cell's currents are V-shaped over
temperature only because MNI stays on cold) or a VCO with margin at slow, 105 C at the top of its range
would remove the first; a one-line change of the logic's reset code the second.

**Pump static phase error with the release** (benches/pump.py, fast corner at -40 C, seeds 1 to 10, the
released cell with MP4 at 5 or 5.5 units, which the pump does not see; `python3 benches/pump.py --corner fast --temp -40 --seed N --cells DIR
--rundir DIR`): -8.94 ps worst (seed 6), -8.94 to +3.36 ps.
