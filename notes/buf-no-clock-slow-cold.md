# Buffer: no clock at the slow corner cold

**Seen:** with the buf bench at the slow corner's process and supply (ss, 1.14 V) at -40 C, the
buffer as first drawn (self-biased inverter n 3 / p 6 um, a second stage n 6 / p 12 um with weak
cross-coupled inverters between the two paths, the n 16 / p 32 um drivers) gave no clock: clk stayed
low and clkb high on bands 21 and 31 (duty_pct = 0.00, 0.46 and 0.60 mA of buffer supply; run
buf_c1/slow.-40 on commit 45f3a33). On band 25 at 0.6 V the tank ran at 3.587 GHz with 0.31 V a
side; stage 1's output swung 0.26 to 0.83 V, stage 2's 0.00 to 0.48 V, and clk stayed within 24 mV
(`python3 benches/buf.py slow DIR -40` on the tree before commit 75f5ad3, where this note was
written). The bench had run each corner at its own temperature only, and 105 C is
where ss at 1.14 V still switches.

**Cause:** an inverter held at its switching point by a feedback resistor is a poor amplifier when
its two devices' thresholds add up to nearly the supply: at ss, 1.14 V, -40 C each stage passes
about 20 uA at vdd/2, and an AC analysis of stage 1 with its next stage as load gave a gain of 0.86
at 3.6 GHz (1.16 at 0.3 GHz; a design deck not kept in the repository, on the same tree). Stage 2, coupled to stage 1 directly, has far
more gain at DC than at 3.6 GHz, so its small trip-point difference from stage 1 put its output's
mean at 0.24 V, and the cross-coupled pair then held both paths in one state. An ideal sine into
the old buffer showed the edge: rail-to-rail clocks from 0.4 V a side, none at 0.3 V (buf13/sine_orig).
A CML pair on the tank's common mode (tried as a pre-amplifier) gave little: its drains cannot swing
below its tail node, about 0.7 V under its gates, so it delivered 0.6 to 0.7 V peak to peak, no more
than the tank itself.

**Fix:** the two first stages are now split-biased amplifiers: each device's gate has its own
coupling cap; the pmos gate sits at vbp, a pmos diode with a 1.9 kohm resistor shared by the cell,
so the pmos carries a mirrored current (310 and 620 uA at typical), and the nmos gate is set by a
feedback resistor from the output to carry it (output near 0.8 V). Both devices then work with their
gates well above threshold: gain about 3 a stage at 3.6 GHz at ss, 1.14 V, -40 C (buf13/ac). Stage 3
is fed through its own cap and self-biased, so it slices at the mean and the duty needs no trim; the
cross-coupled pair is gone. With a sine drive the new buffer gives rail-to-rail clocks from 0.15 V
a side at ss, 1.14 V, -40 C (buf13/sine_s4). Driven by the VCO with the divider on clk, it switches
on every band tried (0 at 0.3 V, 16 at 0.6 V, 31 at 0.9 V) at all three corners at -40 and 105 C
with duty 48.7 to 50.5%, the least VCO swing being 0.24 V a side (slow, -40 C, band 0), and 2.0 to
3.2 mA of supply (buf13/r_s8_*). The buf bench on the new cell: duty_pct 48.46 to 50.38% over the
six corner and temperature runs (buf_c2/*, about 75 s each), worst at slow, -40 C. The other rows
that the cell bears on, on the same cells: divider_speed 4.2 GHz at slow, 5.7 at typical and fast
(div bench, div_c2/*); range_low 3.4890 GHz (fast, 105 C; the row's worst), range_high 3.6998 GHz (slow, 105 C; 3.7032
with the first cell), band_overlap at least 216.6%, coarse steps at most 0.4641%, fine units at most
0.0569% (vco bench at -40 and 105 C at each corner, vco_new/*). The new stages' extra gate load on the
tank lowers its frequency by about 0.1%.

**Side effect, and its fix:** stage 3 now holds clk and clkb at its switching point at DC, where the
divider's TSPC cells have no unique DC state: the buf bench's operating point at slow, -40 C failed
("Transient op failed, timestep too small", node xbias.st) on bands 25 and 0, the two tried, and passed
with `.ic v(clk)=0 v(clkb)={vdd}` on each. The decks that clock the divider from buf (buf, div and
loop benches, the model's divider measurement) now start clk low and clkb high, as the loop's reset
state would.
