# Bias cell layout: the mirror's finger width moved the pump's down current and the fractional spur

**Seen:** with the mirror array drawn in 4u/2u fingers (layout/bias.tcl of commit 99424da, the same
at 96b0190), the model bench at fast (`PATH=build/venv/bin:$PATH UVULA_BLOCK_JOBS=2 signoff sim
signoff/pll.toml model --corner fast`; the model on block measurements of the extracted pump and bias
cell) gave frac_spur -40.55 dBc against the row's -45 dBc (-45.33 dBc at commit 0811431, whose array
had 8u fingers). In its block measurement (pump currents against the output voltage, fast, -40 C,
0.6 V) the down current, the side that the pump's pmos units feed, was 106.83 uA at icp 3 where the
up current was 115.71 uA: +8.3% up against down, +4.7% at 0811431 (115.7 / 110.55 uA). The static
phase error moved by +1.3 to +2.0 ps (notes/bias-layout-rails.md, "What the 4u fingers move").

**Cause:** vbp is the gate voltage at which MP2 carries the core's current, and the pump's pmos units
that copy it are single 16u/2u fingers (layout/cp.tcl). In the kit's pmos model a narrower finger
carries more current per um of width at the same gate voltage: one 16u/2u device at typical, -40 C,
vgs -0.628 V, vds -0.6 V gives 25.79 uA drawn as one finger, 26.56 uA as two of 8u, 27.39 uA as four
of 4u (operating points of the three beside each other, pre_layout=0, on the tree of commit b9170cf;
transistor model only). So the narrower MP2's fingers, the less gate drive it needs, the nearer vdd
vbp sits, and the less each pump unit gives. The 4u array put vbp 3.9 mV nearer vdd than the 8u one
(7.7 mV from the schematic's), about 3% off every pmos unit of the pump.

**Fix (layout/bias.tcl, commit b9170cf):** the array back in 8u/2u fingers, 16u units of two fingers
around their own drain, on three diffusions: west a dummy unit and MP3 MP4 MP4 MP3, in the middle the
core quad MP1 MP2 MP2 MP1 as four 8u fingers on strips n1 vdd vbp vdd n1 (MP1's two fingers at the
ends, their drain strips joined on channel 1's n1 track; MP2's two around their shared drain), east
MP3 MP4 MP4 MP3 and a dummy unit. MP1 and MP2 stay common-centroid (16u each), the array
mirror-symmetric about the quad's middle. 8u is the widest finger that leaves each of MP1 and MP2 the
two fingers that common-centroid needs, so no geometry that keeps the pair common-centroid brings vbp
nearer the schematic's than the 8u array of 0811431 did. The quad sits on its own diffusion (its
strip order can't continue a run of units whose every second strip is vdd) and has no dummy fingers
(its end strips are n1: a dummy there is a device the schematic does not have,
notes/bias-layout-core-dummies.md). MP1's fingers are at the diffusion's ends and MP2's inside it; the
kit's model has no diffusion-length (stress) term, so no run here weighs that.

**After:** the bias cell's outputs at typical, -40 C (operating point of `python3 benches/bias_dc.py
--corner typical --temp -40 --rundir DIR [--netlist FILE]`, FILE the capacitance-only extraction of
tools/pex.py of the named commit's layout; design runs on the tree of b9170cf; with resistance: the
runs of `signoff run -j 2 signoff/bias.toml` at b9170cf, transistors (extracted layout with wire
resistance); 99424da's from notes/bias-layout-rails.md, "After"):

| bias cell | vbn (V) | vbp (V) | vbtail (V) | vmid (V) |
| --- | --- | --- | --- | --- |
| schematic (xschem netlist) | 0.40856 | 0.56815 | 0.52969 | 0.60127 |
| 0811431, 8u array, extracted | 0.40863 | 0.57193 | 0.52978 | 0.60127 |
| 99424da, 4u array, extracted | 0.40870 | 0.57586 | 0.52987 | 0.60127 |
| b9170cf, 8u array and quad, extracted | 0.40863 | 0.57193 | 0.52978 | 0.60127 |
| 99424da, with resistance | 0.4089 | 0.5759 | 0.5305 | 0.6066 |
| b9170cf, with resistance | 0.4089 | 0.5721 | 0.5304 | 0.6057 |

b9170cf's extraction gives 0811431's four voltages to the last digit that ngspice printed (and n1,
st, the core's currents). The model bench at fast (the command above; model figures on block
measurements of the extracted cells; "4u" is the same tree of b9170cf with build/pex/bias.spice the
extraction of layout/bias.tcl of 96b0190, "8u" b9170cf itself):

| row | 4u array | 8u array and quad (b9170cf) |
| --- | --- | --- |
| frac_spur (at most -45 dBc) | -40.553 dBc, missed | -45.335 dBc, met |
| bandwidth | 1.2007 to 1.5127 MHz | 1.2192 to 1.5214 MHz |
| phase_margin | 72.536 to 73.576 deg | 72.503 to 73.519 deg |
| divider_headroom | 6.929% | 6.928% |
| cold_start | 26.707 us | 26.707 us |
| drift_lock | 0 | 0 |
| drift_time_error | 38.48 ps | 37.48 ps |
| pump at icp 3, 0.6 V: up / down | 115.71 / 106.83 uA (+8.3%) | 115.80 / 110.55 uA (+4.7%) |
| pump at icp 4, 0.6 V: up / down | 143.64 / 133.33 uA (+7.7%) | 143.76 / 137.96 uA (+4.2%) |

(jitter and the doubler's rows are not made at fast.) The pump bench without a mismatch sample
(`python3 benches/pump.py --corner C --cells DIR`, DIR holding build/xschem's netlists with
build/pex/cp.spice of b9170cf and the bias cell's extraction of 96b0190 or of b9170cf; design runs):
static phase error, the worst of vtlo, vmid, vthi with its sign, icp 3 / icp 4:

| corner | 4u array | 8u array and quad |
| --- | --- | --- |
| slow | -2.28 / -1.74 ps | -3.83 / -3.42 ps |
| typical | +3.52 / +3.32 ps | +1.38 / +1.70 ps |
| fast | +5.06 / +4.64 ps | +3.88 / +2.38 ps |

Hold by hold the 8u figures are 0.86 to 2.31 ps lower (against the row's +-30 ps; the bench repeats
to about 0.3 ps).

`signoff run -j 2 signoff/bias.toml` at b9170cf: SIGNOFF PASS (DRC clean on the kit's KLayout deck, LVS
"50 devices and 9 ports match", the planted MN1 gate fault caught by lvs); bias_start 1185.9 ns worst
(slow, 105 C), 894.0 ns least (notes/bias-layout-rails.md has the table).

**Cost:** 25,164 um2 (179.0 x 140.6 um) against 25,794 um2 with the 4u array (whose one device was 106.7
um long; the three now take 65.9 um with their gaps); signoff's extracted wiring 954 fF against 1,005
fF; signoff's extraction 74 MOS instances and 932 resistors against 94 and 991; tools/pex.py's 19 PSP
instances either way (M total 68 against 88), 276 capacitors against 273. The loop deck at fast
(`python3 benches/loop.py loop --corner fast --dir DIR --cycles 2` on the tree of b9170cf, and the same
with the 4u cell's extraction in build/pex; preset band 11, fine 8, icp 4, vtune 0.6368 V (0.6369 V with
the 4u cell), 22.9 ns; the bench then stops with an error, since its figures need a 200 ns window):
22805 against 22867 transient iterations, 5862 against 5871 time points, 50.3 against 59.2 s (2.20
against 2.59 s a simulated ns) on a machine at a load average of 4 to 5 of its 8 cores (this work
included), so the cost is the same within what the counts resolve. Run times: the model bench at fast
206 s (block measurements 173 s) with the 8u cell, 187 s (166 s) with the 4u one; a pump bench run (both
codes, no sample) 2.0 min at typical, 2.0 min at fast, 1.9 min at slow, two side by side on two cores;
`signoff run -j 2 signoff/bias.toml` about 2 min (its spec 113 s, a bias_dc run 33.1 to 35.2 s).
