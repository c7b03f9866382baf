# UVULA-TICK datasheet

3.6 GHz fractional-N sampling-clock PLL for a high-speed ADC, IHP SG13G2, 1.2 V. Every figure below
names its run and its source: **transistors (schematic)** is an ngspice run of the kit's devices on
the xschem schematics with junction areas and estimated wire loads (no cell is drawn yet, so nothing
here comes from an extracted layout); **model** is the edge-by-edge loop model (model/) on block
measurements that the same bench made at the same corner; **logic** is the logic's own bench.

Runs named here:
- **CI run**: `bash .ci/run` on a clean clone of the commit that the table below names, `signoff run
  signoff/pll.toml` (every row at typical, slow and fast; the pump bench's ten mismatch samples a
  corner); the table is generated from its report.json by tools/readme_table.py, as the README's is.
- **design runs**: the loop bench's first full-length runs at each corner (150 reference cycles) and
  the pump bench's seeds, outside the repository (README, notes/pump-static-error-redesign.md).

## Pins and supplies

Analog top level `pll` (spice/pll.spice):

| pin | direction | meaning |
|---|---|---|
| ref_in | in | 150 MHz reference, CMOS levels |
| clk, clkb | out | the sampling clock and its complement, CMOS (the ADC's clock pin and the divider) |
| band[4:0] | in | coarse bank code, 0 the lowest frequency (from the logic) |
| fine[3:0] | in | fine bank code, 8 the middle (from the logic's drift tracker) |
| icp[3:0] | in | pump current (icp + 1) x 25 uA (from the logic's band-to-icp table) |
| ratio[3:0] | in | divider N = 16 + ratio, changed in the clk_fb domain by the MASH 1-1-1 |
| preset | in | ties the pump output to vmid (band search) |
| pd | in | powers the bias cell, and with it the pump and the VCO, down |
| hi, lo | out | the window monitor: vtune above vthi, below vtlo (sampled on ref_in) |
| fb, vtune | out | probe ports: the divider's output, the tuning voltage |
| vdda | supply | 1.2 V: bias, cp, lpf, vco |
| vddd | supply | 1.2 V: pfd, div, buf, vtmon |
| vss | ground | |

Logic `uvula_ctrl` (rtl/uvula_ctrl.sv), clocked by clk_ref (150 MHz): clk_ref, clk_fb, rst_n (active
low, asynchronous); APB psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready,
pslverr; band[4:0], fine[3:0], icp[3:0], preset, pd to the analog; hi, lo from it; ratio[3:0] in the
clk_fb domain to the divider; lock, lol, cal_fail, cal_done.

## Operating conditions

| condition | range | corners simulated |
|---|---|---|
| supply vdda, vddd | 1.14 to 1.26 V | 1.2 V typical, 1.14 V slow, 1.26 V fast |
| temperature | -40 to 105 C | 27 C typical, 105 C slow, -40 C fast (the VCO's range rows at both ends at every corner) |
| process | tt, ss, ff MOS; typical, worst, best resistor, capacitor and bipolar sections | typical, slow, fast |
| coil Q at 3.6 GHz (pi model) | 10 to 12 | 11, 10, 12 |
| reference | 150 MHz | |
| output | 3.51 to 3.69 GHz (N 23.4 to 24.6) | |

## Characteristics

Every row of the specification at its worst corner, from the CI run (the result column gives the
worst figure, its limit and its corner; "transistors (schematic)" rows are ngspice runs of the
schematics, "model" rows the edge-by-edge model on that corner's block measurements, "logic" rows
the logic's bench):

<!-- results:begin -->
<!-- results:end -->

Design figures (typical corner, model/blocks.py's measurements in tests/cases/model_typical.json,
transistors (schematic)): pump current at code 3 and 0.6 V 100.4 uA up, 99.7 uA down; detector
overlap 206 ps; VCO gain 104 to 117 MHz/V over bands 10 to 24 (0.45 to 0.75 V); fine unit 1.32 MHz
(0.037%); VCO temperature coefficient about -27 ppm/C (band 18, 0.6 V, -40 to 105 C); filter R1 = R3 =
13.15 kohm, C1 = 1.07 pF, C2 = 147.2 pF, C3 = 0.93 pF in the cell (about 1.23 pF on vtune with the
varactor and wire); bias vmid 0.601 V, window 0.502 to 0.701 V.

## Register map (APB, rtl/regs.sv)

| address | name    | access | bits    | field       | reset | meaning |
|---------|---------|--------|---------|-------------|-------|---------|
| 0x00    | CTRL    | RW     | 0       | enable      | 1     | 1: run (start-up sequence from reset); 0: bias powered down, sequencer off |
|         |         | W      | 1       | relock      | 0     | write 1: start again from the preset and the band search (reads 0) |
|         |         | RW     | 2       | auto_relock | 1     | 1: a loss of lock leads to the band search again; 0: to acquisition alone |
| 0x04    | RATIO   | RW     | 24:20   | nint        | 24    | integer part of N; N = nint + frac / 2^20 |
|         |         | RW     | 19:0    | frac        | 4CCCD | fraction (314573 / 2^20 = 0.3: N = 24.3 at reset); keep it odd for the MASH's long period |
|         |         |        |         |             |       | refused unless 24536678 <= bits 24:0 <= 25794970, i.e. N from 23.4 to 24.6 (the specification's output range) to the nearest 2^-20, which keeps N + dn inside 20..29 |
| 0x08    | MANUAL  | RW     | 4:0     | man_band    | 10    | band used when band_en is 1 (the search is skipped) |
|         |         | RW     | 11:8    | man_fine    | 8     | fine code used when fine_en is 1 (the drift tracker is off) |
|         |         | RW     | 19:16   | man_icp     | 3     | pump code used when icp_en is 1 (instead of the table) |
|         |         | RW     | 24      | band_en     | 0     | manual band |
|         |         | RW     | 25      | fine_en     | 0     | manual fine code |
|         |         | RW     | 26      | icp_en      | 0     | manual pump code |
| 0x0C    | STATUS  | R      | 0       | lock        | 0     | locked (sequencer in its locked state) |
|         |         | R/W1C  | 1       | lol         | 0     | a loss of lock happened (sticky; write 1 to clear) |
|         |         | R      | 2       | cal_fail    | 0     | the last band search found no band that fits, or acquisition failed three times |
|         |         | R      | 3       | cal_done    | 0     | the last band search succeeded |
|         |         | R/W1C  | 4       | sat_hi      | 0     | the drift tracker wanted a fine code above 15 (sticky) |
|         |         | R/W1C  | 5       | sat_lo      | 0     | the drift tracker wanted a fine code below 0 (sticky) |
|         |         | R      | 10:8    | state       | 0     | sequencer: 0 off, 1 preset, 2 search, 3 acquire, 4 locked, 5 fail |
|         |         | R      | 20:16   | band        | 10    | band code driven to the oscillator |
|         |         | R      | 27:24   | fine        | 8     | fine code driven to the oscillator |
|         |         |        |         |             |       | a write with any bit but 1, 4 and 5 set is refused |
| 0x10    | CALCNT  | R      | 12:0    | count       | 0     | clk_fb edges in the band search's last window of 512 clk_ref cycles (any write refused) |
| 0x80 + 4 b | ICP[b] | RW   | 3:0     | icp         | 3     | pump code for band b = 0..31, at 0x80..0xFC (ICP_TABLE_RESET below) |

Reserved bits read 0. A refused transfer raises pslverr in its access phase and changes nothing.

## Power by block

From the loop bench's first full-length typical run (design run v3typical, transistors, schematic,
mean over the last 200 ns in lock; the pump and detector of the previous drawing): vdda 5.20 mW (bias
cell, pump, filter, VCO with its 4 mA tail), vddd 4.46 mW (detector, divider, output buffer, window
monitor), 9.67 mW in all. The sign-off run's power row (typical) is in the table above. The logic's
power waits for its flow.
