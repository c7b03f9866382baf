# Pump bench: the static phase error was judged at icp 3 alone, while the fast corner's loop runs icp 4

**Seen:** benches/pump.py held the pump at icp 3 at every corner (its `--icp` default, the loop's code
when the bench was written). The logic's band-to-icp reset table (rtl/regs.sv, ICP_TABLE_RESET) gives
code 4 on bands 0..14 and 3 on bands 15..31, and the fast corner's loop runs band 11, so at fast the
static_phase_error row judged a pump code that the loop does not use there.

**Cause:** the code was a constant of the bench (its `--icp` default), not read from the table. Which
code each corner's loop runs follows from the band that the model's preset picks on that corner's block
measurements (benches/loop.py), which the pump bench does not make, so the bench cannot derive it.

**Fix:** the bench holds every code that the table uses (read through model/logic_twin.py's reader:
3 and 4) at every sample, one after the other, and prints a static_phase_error_ps for each, so that the
row judges both (tests/test_pump_bench.py: a figure for each code, the worst hold of each with its sign,
a failure at either code fails the run). The second code's runs at each hold are aimed about the first
code's zero there, which keeps its search short.

**Figures** (`signoff sim signoff/pll.toml pump --corner typical,slow,fast -j 2` at commit 95a4654, the
row's ten samples a corner; transistors, schematic, cp and bias extracted; the worst of vtlo, vmid and
vthi; at icp 3 the range over the 30 samples, -18.916 to +18.403 ps, is the CI run's of commit 1f70095):

| corner | icp 3 | icp 4 |
|---|---|---|
| typical | -11.59 to +16.03 ps | -11.87 to +15.32 ps |
| slow | -18.92 to +18.40 ps | -18.11 to +20.38 ps (sample 10) |
| fast | -7.00 to +13.78 ps | -6.68 to +13.10 ps |

Every sample ran at both codes; the row is met at both (worst +20.38 ps, slow, sample 10, icp 4).
Sample by sample and hold by hold the two codes lie within 2.0 ps of each other (slow sample 10, vtlo:
+18.40 against +20.38 ps). The fast loop's own offset at the detector (about -15.6 ps at the end of the CI run's loop
at fast) is not this: at fast, icp 4, the ten samples' zeros lie from -6.7 to +13.1 ps.

**Cost:** a sample now runs 14 or 15 offset runs instead of 7 or 8: 107 to 167 s a sample (both codes)
in that run, two samples side by side on a machine loaded by other runs (load about 9 on 8 cores), 34
minutes for the 30 samples on two cores; in the CI run of commit 1f70095, one code, a sample took 1.6 to
2.1 minutes with nine runs sharing eight cores, so under CI about 3.2 to 4.2 minutes a sample.
