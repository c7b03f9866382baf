# UVULA-TICK datasheet (first cut, schematic level)

3.6 GHz fractional-N sampling-clock PLL for a high-speed ADC, IHP SG13G2, 1.2 V. Every figure below
names its run and its source: **transistors (schematic)** is an ngspice run of the kit's devices on
the xschem schematics with junction areas and estimated wire loads (no cell is drawn yet, so nothing
here comes from an extracted layout); **model** is model/loop_design.py's linear loop model.

Runs named here:
- **CI run**: `bash .ci/run` on a clean clone of commit e8d61e8, `signoff run signoff/pll.toml`,
  2026-12-19 02:08 UTC, verdict SIGNOFF OPEN (the README's results table is generated from it).
- **lock run**: `benches/loop.py typical`, 1.3 us (what `make loop` runs), its deck and cells the same
  as at commit e8d61e8.
- **pump run**: `python3 benches/pump.py --corner typical` (no mismatch), commit e8d61e8's pump.

## Function and ports

Top level `pll` (spice/pll.spice): ref_in (150 MHz), clk and clkb (the sampling clock, CMOS),
band[4:0] (coarse bank, 0 = lowest frequency), fine[3:0] (fine bank, 8 = middle), icp[3:0] (pump
current (icp + 1) x 25 uA), ratio[3:0] (divider N = 16 + ratio, from the MASH 1-1-1 in the fb domain),
preset (ties the pump output to mid-rail for the band search), pd, hi and lo (window monitor on
vtune), fb and vtune (probe ports), vdda (bias, cp, lpf, vco), vddd (pfd, div, buf, vtmon), vss.
The fraction is frac/2^20 (rtl/mash111.sv, W = 20); dn runs -3..+4 about the integer.

## Characteristics

| parameter | condition | value | run, source |
|---|---|---|---|
| supply | | 1.2 V (1.14 to 1.26 V) | specification |
| output range covered, low end | lowest band, fine 8, vtune 0.3 V, worst of corners and -40/105 C | 3.4916 GHz (at most 3.51) | CI run, transistors (schematic) |
| output range covered, high end | highest band, fine 8, vtune 0.9 V, worst | 3.7032 GHz (at least 3.69) | CI run, transistors (schematic) |
| coarse step, largest | | 0.462% (at most 0.5%) | CI run, transistors (schematic) |
| coarse band overlap, least | | 214.9% of a step (at least 30%) | CI run, transistors (schematic) |
| fine unit, largest | | 0.058% (at most 0.1%) | CI run, transistors (schematic) |
| coarse span | middle vtune | 11.7 to 12.7% (stretch aim 15%) | CI run, transistors (schematic) |
| oscillator gain, band 21 | typical, vtune 0.5 to 0.7 V | 111.1 MHz/V | CI run (vco bench log), transistors (schematic) |
| divider, highest right input | every ratio 20..29, worst corner | 4.2 GHz at slow (5.7 GHz at typical and fast: the search's top) | CI run, transistors (schematic) |
| output duty | VCO at 3.51 and 3.69 GHz, divider and pin loads | 49.3 to 51.5% (45 to 55%) | CI run, transistors (schematic) |
| pump current, icp = 3 | output at 0.6 V, typical | 100.4 uA up, 104.2 uA down | pump run, transistors (schematic) |
| static phase error | 10 mismatch samples a corner | -66.6 to +26.3 ps: 10 of 30 outside 30 ps (unmet) | CI run, transistors (schematic) |
| loop filter | | R1 = R3 = 13.4 kohm, C1 = 2.1 pF, C2 = 74 pF, C3 = 1.23 pF in all | design |
| loop bandwidth, phase margin | band 21, typical | 1.50 MHz, 60.9 deg (crossover 0.92 MHz) | model |
| lock: time interval error, peak to peak | last 200 ns of 1.3 us, N = 24.2999992, from a 1.07 ns start | 10.3 ps (at most 20) | lock run, transistors (schematic) |
| reference spur | in lock, same window | -60.8 dBc (at most -40) | lock run, transistors (schematic) |
| power | vdda + vddd, typical | 9.66 mW in lock (lock run); 9.63 mW at 250 ns (CI run) | transistors (schematic) |

Not measured yet: jitter, fractional spurs, cold start and drift (model bench), the loop at slow and
fast corners past 250 ns, and every layout figure. signoff/pending lists each open row.
