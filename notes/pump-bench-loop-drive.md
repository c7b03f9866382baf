# Pump bench: the detector's inputs were not driven as in the loop

**Seen:** the static phase error row reads the offset at the detector's pins with each input driven as
in the loop (fb by the divider's output stage with its loads, ref as the reference input is
specified). The pump bench drove ref and fb from identical pulse sources through 50 ohm into a kit
inv_1 and inv_2 each, with only the detector's flop on each line, and took the offset between the two
sources as the offset at the pins. Its figures (worst +28.2 ps, slow, sample 7) therefore held no
edge difference between ref and fb, and no window monitor on ref_in.

**Cause:** in the loop the two inputs see unlike edges. ref_in comes from the reference receiver (the
loop bench's: a 40 ps pulse through 50 ohm into kit inv_2 and inv_4) and carries the detector's flop
and the window monitor's clock (vtmon is clocked by ref_in); fb comes from the divider's three output
inverters (1/2, 2/4, 4/8 um) with 40 fF of wire, the detector's flop and the logic's clock buffer.
At the slow corner the bench's new drive gives 28.5 ps (ref) and 57 ps (fb) of 20-80% rise at the
pins (slow, no mismatch), and the kit flops fire later on the slower edge.

**Fix (bench):** benches/pump.py drives both inputs as in the loop: ref as above with vtmon on
ref_in (its hi and lo each driving a kit inv_1), fb through div_fbdrv (the divider's output stage,
now a subcircuit of spice/div.spice that the divider itself uses) with the loop's 20 fF of wire and a
kit buf_1 input, the loop's wire loads on up, upb, dn, dnb and the pump output. The offset is read
at the pins (ref rising minus fb rising, each at vdd/2; tools/pump_measure.pin_offset) in each run,
and the zero is interpolated between bracketing pin offsets only.

**Figures (transistors, schematic; pump bench, icp 3, the worst of vtlo, vmid and vthi):**
- slow, no mismatch, before the start-up fix below (`python3 benches/pump.py --corner slow --rundir DIR`
  on the tree of commit 5c30aae, where this figure was written): +15.2 ps at vtlo
  (+10.8 vmid, +4.6 vthi).
- `signoff sim signoff/pll.toml pump` with the row's ten samples, before the start-up fix below:
  slow +6.3 to +24.1 ps (sample 8, at vtlo).
- The sign-off run of commit 21e6b38 (CI, after that fix), ten samples a corner: typical +6.9 to
  +20.2 ps, slow +6.9 to +23.9 ps (sample 8: +23.9 / +18.0 / +11.7 ps at vtlo / vmid / vthi), fast
  +6.9 to +18.8 ps; 6 ps of margin at the worst.
No sample lies outside 30 ps, so the detector and pump are not changed.

**Second fault found on the way (bench):** the bench started each run from the operating point,
where either of the detector's flops may hold Q high (the kit flop's slave latch is bistable while its
clock is low). In those samples the pump drove the filter from t = 0 to the first edges and after:
about 96 uA for 1.8 ns, 170 fC, which put the filter's input 40 mV off the hold (typical, sample 5:
0.540 V for vtlo 0.501 V) and relaxed only with R1 C1 (14 ns) into the measuring window. It moved that
sample's zero by several ps (+24.7 ps with the shortened settling, +16.0 ps with the earlier two
cycles, against +13.2 ps started idle) and others not at all. Fix: the deck starts both flops idle
(.ic on each flop's slave node), and the two points that give each zero must find the filter's input
within 8 mV of the hold as their window opens (tools/pump_measure.check_hold), else the bench fails.
The first ten-sample figures above were taken before this fix; the sign-off run's are after it.

**Sensitivity to the reference edge** (design runs at the slow corner, mismatch sample 1, vtlo, one
offset each; the zero estimated from the charge at that offset and the bench's slope of -0.17 fC/ps):
with vtmon taken off ref_in (17 ps rise) the zero moves from +16.7 ps to about +26 ps; with 24 fF more
on ref_in (48 ps rise) to about +8 ps. The detector's zero moves by about -0.6 ps for each ps of
slower rise at ref_in (the kit flop's clock-to-output delay grows with its input's edge: +18.5 ps from
17 to 48 ps of rise). So the static phase error holds for the reference edge that the datasheet
states; a sharper reference edge than that moves it towards +30 ps. vtmon's clock load is part of
that edge and must stay in the bench. A detector whose two inputs pass through identical buffers
would make the zero independent of the edges it is given; that is not built.

**Cost:** with the new drive a run of the bench's deck took 33 s on an idle core (the added vtmon,
output stage and kit cells; 25 s without vtmon), and a sample about 9 such runs of 31 ns, 7 to 13
minutes a sample on the loaded machine of a sign-off run. The bench now settles one cycle and
measures two (the zero within 0.02 ps of two and three, slow, seed 8, vmid: `python3 benches/pump.py
--corner slow --seed 8 --vhold V --rundir DIR` with the bench's cycle counts edited, on the tree of
commit 5c0bcbb, where this was written),
keeps at most 10 ps a step (20 ps moved the zero by +0.45 ps), finds the delay between the two drive
paths from a short run of the first edges, and aims each hold's first two runs about the zero it
expects: 6 to 8 runs of 18 ns a sample (slow, seed 8: 6 runs, 3 minutes on a loaded machine, +23.79
against +24.07 ps by the earlier search, the runs' own repeatability on the time grid).
