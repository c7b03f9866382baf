# Pump and detector: redesign for the static phase error (attempts 1 to 4)

The row: every one of ten fixed-seed mismatch samples within 30 ps at typical, slow and fast, before any
trim. The pump bench now holds the pump output at vtlo, vmid and vthi of the bias cell at the corner and
prints the worst of the three (sign kept). All figures are transistors (schematic), icp = 3. The runs are
design runs of benches/pump.py (`python3 benches/pump.py --corner CORNER [--seed N] --rundir DIR`, some
with `--cells DIR` on netlist variants not kept in the repository), made on the trees of the commits
this note was written on (f2e5fbc and aa6b329; `git log` of this note); the run names below (A1, P4d,
R6c, T33_..., final_lin) label those runs. "DC" is the bench's current decks (each switch held on
by tie cells); "seed N" is the kit's mismatch sections with that seed; no seed is no mismatch.
The loop filter changed while these runs were made: runs up to R6c, T33_slow_s1 and T33_slow_s2 used the
earlier lpf (C1 14 and C2 123 cap_cmim units), runs T33_typical_s1, T33_fast_s1, T33_slow, T33_slow_s3,
T33n_*, final_lin and make pump-pair the present one (C1 7, C2 244 units).

**Result: not met.** The design the schematics hold (attempt 3 with a 33u MQN, "T33"): typical +16.4 ps
without mismatch and -14.1 ps at seed 1; fast +15.4 ps at seed 1; slow -19.6 ps without mismatch, -27.0,
-33.3 and +35.3 ps at seeds 1, 2 and 3 (present filter). Best figure against the row: 2 of the 5 mismatch samples run (slow seeds 2
and 3) outside 30 ps, worst +35.3 ps (slow, seed 3), against 10 of 30 outside and -66.6 ps before (with
one hold at 0.6 V then; the bench now holds three). Three attempts are recorded here; the slow corner's
spread stays out of reach with this pump and detector (see "cause" and "next").

## Attempt 0: the pump as it stood (reference)

- Bench as it was (one hold, 0.6 V, trap), typical, no mismatch (run base_typ, 2 min 10 s): -20.1 ps;
  pulses about 470 ps at vdd/2.
- DC, typical, no mismatch (run base_mm_typ): up - down = +11.1 % at vtlo, -3.7 % at vmid, -17.2 % at vthi.

## Attempt 1 (run A1; detector explorations exp1*, exp2*, V1, V2)

Detector: outputs gated by a delayed copy of the reset. Typical, no mismatch, one hold at 0.6 V:
- exp1 (nand2 gate on rstb, no delay): upn fell to 0.26 V only: no pulse.
- exp1d4, exp1d6 (nand2 gate, 4 or 6 inv_1 of delay): 239/235 and 291/290 ps, but a nand swaps which line
  has the pass gate: upb and dn from unlike paths, +3.96 fC at -10 ps (about +40 ps).
- exp2d2 (and2_1 gate, 2 inv_1): 88/48 ps pulses, -0.0003 fC at -10 ps: a dead zone.
- exp2d4 (and2_1, 4 inv_1): 194/186 ps but upb stopped at 0.46 V: -9.1 fC at -10 ps.
- V1 (and2_2, 6 inv_1): 286/295 ps. V2 (and2_2, 4 inv_1, inv_4 pre-drivers, pass gate 2u/3.36u): 215/223 ps,
  upb down to 0.03 V, dn up to 1.19 V: full pulses. Kept.
Pump: MQN/MON 24u/0.5u to 32u/1u, MSN and its dummy 4u to 8u, CKN grown with MON's gate and CKND shrunk;
bias MP3 and MNB m=4. DC over seeds 0-10, typical (run A1_mm_typ): sd of up - down 1.31 / 1.33 / 1.34 % at
vtlo / vmid / vthi (the kit's sigma(Vt) is 3.9 mV/sqrt(W L) for nmos, 2.2 for pmos), but the mean was
-0.2 / -12.3 / -23.8 %: the replica switch MQNS (4u) no longer matched MSN (8u).

## Attempt 2 (run A2)

MQNS 8u, the replica of MSN. DC, typical, seeds 0-10 (run final_mm_typ): mean +9.75 / -2.75 / -14.58 %, sd
1.40 / 1.43 / 1.45 %. Bench, typical, no mismatch (run A2_typ, trap, 8 min 8 s): vtlo -4.1, vmid -15.6,
vthi -37.7 ps: -37.7 ps.

Seen on the way (bench, run A2_typ against A2_gear_vtlo): under trap the charge per cycle was not monotonic
in the offset (+3.12, -2.08, -1.61 fC at -20, +6.4, +20 ps, vtlo), and the filter current rang at idle by
10 to 30 uA. Cause: trap's ringing on the filter's capacitive input. Fix: the bench integrates with gear:
+2.85, -0.85, -2.76 fC at the same offsets, one slope (140 uA), and the same charge in every cycle to 0.01 fC
(run P4d_run, five cycles -2.053 to -2.059 fC).

## Attempt 3 (runs P3, P4, P4d, R4, R6, R6c, S2, T33)

- Turn-on skew of the switches (upb falling minus dn rising, zero offset, typical, vmid): +18.1 ps with the
  2u/3.36u pass gate (V2), +5.9 ps at 3u/5.04u (P3), -0.4 ps at 4u/6.72u (P4). Kept 4u/6.72u.
- Charge split (P4d: ammeters on MOP and MON in a copy): up 18.15 fC, down 20.21 fC a cycle at zero offset;
  the down current ran on about 40 ps after dn fell: ncs rose slowly through the 2u MRP with the larger MON
  on it. MRP (and its dummy MDDP) 4u: -0.92 fC (R4); 6u: -0.14 fC (R6). Kept 6u.
- Shorter overlap, 2 inv_1 of delay with the new drivers (S2): 129/132 ps pulses but -9.32 fC at 0 ps and
  -6.58 fC at -10 ps: the up side did not deliver its charge in so short a pulse. Kept 4 inv_1.
- R6c, no mismatch (each 7 min): typical +12.6 / -0.8 / -13.7 ps at vtlo / vmid / vthi (run R6c_typ):
  -13.7 ps; slow +13.3 / -7.8 / -25.3 ps (R6c_slow): -25.3 ps; fast +14.7 / +3.2 / -7.3 ps (R6c_fast):
  +14.7 ps. Slow seed 1: +8.2 / -13.4 / -31.7 ps (R6c_slow_s1): -31.7 ps.
- T33 (MQN 33u, 3 % less sink current, to centre the slow corner's two ends): slow seed 1 +12.6 / -8.3 /
  -28.6 ps (T33_slow_s1): -28.6 ps; slow seed 2 +3.5 / -14.2 / -33.1 ps (T33_slow_s2): -33.1 ps.

- T33 at typical: no mismatch +16.4 / +2.7 / -9.6 ps (`make pump-pair` on the tree of commit f2e5fbc):
  +16.4 ps; seed 1 +12.6 / -0.5 / -14.1 ps (T33_typical_s1): -14.1 ps.
- No dead zone (T33, typical, no mismatch, vmid, run final_lin): charge per cycle +1.967, +1.181, +0.771,
  +0.479, +0.116, -0.383, -1.279 fC at -10, -5, -2, 0, +2, +5, +10 ps: 0.14 to 0.18 fC a ps between
  neighbours, through zero. At 0 ps both lines make full pulses at the pump (upb down to 0.044 V, dn up to
  1.205 V; pcs up to 1.211 V, ncs down to 0.001 V, cycles 3, 5 and 7 alike).

- Charge-removal transistors, measured (make pump-pair, typical, no mismatch, 20 min 43 s for both runs):
  with them +16.4 / +2.7 / -9.6 ps at vtlo / vmid / vthi (+16.4 ps); without them (MRN and MRP taken out
  of a copy) +100.9 / +71.9 / +51.1 ps (+100.9 ps).
- T33 at fast, seed 1: +15.4 / +4.2 / -7.0 ps (T33_fast_s1): +15.4 ps.
- T33 at slow: no mismatch +18.0 / -2.7 / -19.6 ps (T33_slow): -19.6 ps; seed 3 +35.3 / +14.1 / -3.4 ps
  (T33_slow_s3): +35.3 ps; seeds 1 and 2 again with the present filter: +12.3 / -8.6 / -27.0 ps
  (T33n_slow_s1): -27.0 ps, and +3.6 / -14.7 / -33.3 ps (T33n_slow_s2): -33.3 ps, within 2 ps of the
  earlier filter's. Each bench run took about 7 minutes on a machine shared with other runs.

## Cause of what is left

The window's ends. The sink current rises about 4 % for each 0.1 V of output while the source falls about
1.5 %; the kit's nmos has a low output resistance even when long (run ro: 100 uA mirrors, 0.3 to 0.9 V:
32u/1u 97.3 to 121.7 uA, 64u/2u 98.6 to 118.6, 64u/4u 97.9 to 110.4; pmos 48u/0.4u 105.4 to 95.4).
Up minus down thus spans about 24 % over the window at every corner, and at the slow corner the detector's
overlap (about 300 ps at vdd/2, against 215 at typical) turns that into about 40 ps from vtlo to vthi.
Mismatch then moves the whole pair at slow by -15 to +14 ps (centre of vtlo and vthi: -8, -15, +16 ps at
seeds 1, 2, 3; -1 ps without), far more than the pump's current spread explains (sd 1.45 % of current,
about 3 ps there): the rest is the detector's own skew under mismatch, from the kit flops and gates whose
small devices (0.42u x 0.13u: sigma(Vt) about 17 mV) set when each pulse starts.

## Next

Cut the detector's skew under mismatch: the start of each pulse runs through a kit flop, an and2 and two
inverters of small devices; a detector of its own transistors, sized for matching on the path that
starts each pulse, or the start taken from a larger gate. Then:

Flatten the sink's current over the window: a cascode on MON whose inner node is cleared like pcs and
ncs, or a replica branch whose mid-node an amplifier holds at the output's voltage (the replica-bias
pump); either within the compliance of vtlo at the slow corner (0.33 V). A shorter overlap at the slow
corner alone (the delay chain is four kit inverters, slowest there) would cut the slow span too.

## Attempt 4 (the drift window where the loop runs; design runs on the tree of commit aa6b329)

The band search keeps the highest band whose count at vmid is at most its target, so it leaves vtune
from about 1/512 of the frequency below vmid to one coarse step (at most 0.5%, about 0.15 V at
110 MHz/V) above it, not within half a step of vmid; and over -40 to 105 C the VCO moves by about
0.13 V of vtune (model/blocks.py at typical, -27 ppm/C): the drift tracker, not the pump, has to hold
that, which it does within whatever window vtmon is given while the fine bank has codes left (in the
model bench's ramps they run out near 69 C at typical and 67 C at fast, and vtune rises to 0.78 and
0.81 V, above vthi).
With the window at 0.35..0.85 V the pump had to be balanced over half a volt that the loop never
needs. The bias cell's divider now taps vthi = 14/24 vdd and vtlo = 10/24 vdd (0.70 and 0.50 V at
1.2 V; 0.666 and 0.477 V at the slow corner's 1.14 V), vmid unchanged, and the pump bench holds
there. The detector and pump are those of attempt 3 (T33). The bench measures over 3 cycles after 2
(was 5 after 3): slow seed 2 gives -20.902 against -20.947 ps (runs slow_s2b and slow_s2), and a run
takes about 4 minutes instead of 7.5 on the loaded machine.

With the transistors' mismatch sections alone (runs slow_s1 to slow_s6), the slow corner gave, the worst
of vtlo / vmid / vthi: seed 1 -15.3, seed 2 -20.9, seed 3 +20.1, seed 4 +27.8, seed 5 -16.4, seed 6
-13.8 ps. At seed 2 the pump's currents part by +2.9 / -1.2 / -5.1 % at vtlo / vmid / vthi, against
the 24% span over the old window.

The bench's --seed now draws the kit's mismatch sections of every device family (transistors,
resistors, capacitors, bipolars), as a sign-off sample does, with the sign-off samples' seeds 1 to 10
(runs m_CORNER_sN), the worst of the three holds, ps:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | +14.1 | -10.6 | -6.6 | -8.4 | -14.5 | +11.5 | +26.2 | +12.2 | -15.0 | +7.0 |
| slow | +10.0 | -19.1 | -14.1 | -15.0 | -23.5 | +10.0 | +28.2 | +9.0 | -24.1 | -9.7 |
| fast | +15.0 | -4.9 | +6.4 | +5.0 | -8.2 | +12.4 | +23.9 | +13.6 | -7.9 | +11.2 |

All 30 within 30 ps; the worst is seed 7 at the slow corner, +28.2 ps at vtlo (+22.0 at vmid, +14.8 at
vthi): there the mismatch alone is worth about +20 ps, a thin margin that a larger detector or
matched switches would widen.
