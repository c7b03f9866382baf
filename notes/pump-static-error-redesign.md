# Pump and detector: redesign for the static phase error (attempts 1 and 2)

The row: every one of ten fixed-seed mismatch samples within 30 ps at typical, slow and fast, before
any trim; the pump bench now holds the pump output at vtlo, vmid and vthi of the bias cell at the corner
and prints the worst of the three (sign kept). All figures are transistors (schematic). Run folders are
under /work/runs/pump/ (outside the repository); "DC" is the pump bench's current decks (each switch held
on by tie cells), "seed 0" is no mismatch.

## Attempt 0: the pump as it stood (reference)

- Bench, typical, no mismatch, one hold at 0.6 V (run base_typ, 2 min 10 s): -20.1 ps; pulses about
  470 ps at vdd/2 at zero offset. Charge per cycle -2.40 fC at 0 ps, +1.73 fC at -30 ps, -4.81 fC at
  +30 ps: the transfer is not linear (138 uA and 80 uA slopes on the two sides).
- DC, typical, seed 0 (run base_mm_typ): up - down = +11.1 % at vtlo, -3.7 % at vmid, -17.2 % at vthi.
  Over the window the pump's difference alone is worth +52 to -81 ps through a 470 ps overlap.

## Attempt 1 (run A1; explorations exp1*, exp2*, V1, V2)

Changed: detector outputs gated by a delayed copy of the reset (short overlap); sink mirror MQN/MON 24u/0.5u
to 32u/1u (2.7 times the area), MSN 4u to 8u (with its dummy MDDN), CKN scaled with MON's gate and CKND
shrunk to keep dn's load; bias MP3 and MNB m=1 to m=4.

Detector, typical, no mismatch, one hold at 0.6 V, offsets -10/0/+10 ps (each about 35 s a run):
- exp1 (nand2 gate on rstb, no delay): pulses never formed (upn fell to 0.26 V only). Runts.
- exp1d4/exp1d6 (nand2 gate, 4 or 6 inv_1 of delay): 239/235 ps and 291/290 ps, but the nand swaps which
  line has the pass gate, so upb and dn came from unlike paths: +3.96 fC at -10 ps (about +40 ps).
- exp2d2 (and2_1 gate, 2 inv_1): 88/48 ps pulses and -0.0003 fC: a dead zone.
- exp2d4 (and2_1, 4 inv_1): 194/186 ps, but upb stopped at 0.46 V (the pass-gate path too slow for a short
  pulse): -9.1 fC at -10 ps.
- V1 (and2_2, 6 inv_1): 286/295 ps, -0.54 fC at 0, -2.78 fC at +10 ps.
- V2 (and2_2, 4 inv_1, inv_4 pre-drivers, pass gate 2u/3.36u): 215/223 ps, upb down to 0.03 V and dn up to
  1.19 V (full pulses), -0.03 fC at 0 ps and -0.68 fC at +10 ps. Kept.

Pump DC, typical, seeds 0-10 (run A1_mm_typ, about 6 s a seed): the spread of up - down fell to
sd 1.31 / 1.33 / 1.34 % at vtlo / vmid / vthi, but the mean was -0.2 / -12.3 / -23.8 %: the replica switch
MQNS (4u) no longer matched the 8u MSN.

Bench, typical, no mismatch (run A1_typ, stopped after the first hold): vtlo -3.0 ps, from points
+0.74 fC at -20 ps, +2.09 fC at -14.2 ps, -4.31 fC at +20 ps (not monotonic: see "open" below).

## Attempt 2 (run A2; what the schematics now hold)

Changed from attempt 1: MQNS 4u to 8u (ng=4), the replica of MSN, so that MQN sees MON's source drop.
- Pump DC, typical (run final_mm_typ, seeds 0-4): up - down = +8.4 to +10.5 % at vtlo, -2.1 to -4.2 % at vmid,
  -14.0 to -16.0 % at vthi; up 100.4 uA, down 103.1 uA at vmid with no mismatch.
- Bench: a typical run with the three holds was started (A2_typ) and stopped before its first zero to
  keep within the core budget; one point with gear integration (run A2_gear_sw): +2.85 fC at -20 ps, vtlo.

## Cause of what is left

The window's ends. The sink current rises about 4 % for each 0.1 V of output (A1 DC sweep, seed 0:
100.9 uA at 0.3 V to 123.1 uA at 0.9 V) while the source falls about 1.5 % (103.9 to 94.6 uA): the kit's
nmos has a low output resistance even when long (ro.sp in A1_mm_typ/s0: 32u/1u at 400 uA +11.5 % from 0.4
to 0.9 V; 64u/2u still +8.9 %). Through the 215 ps overlap, -14.6 % at vthi is about -31 ps and +9.9 % at
vtlo about +21 ps before the detector's own offset; mismatch (sd 1.3 %) adds about 3 ps of sd. The row is
not reached: the next step is a cascode on MON (and MOP) or a replica bias that follows the output, both
within the compliance of the window at the slow corner (vtlo 0.33 V).

## Open

- Under trap integration the filter current rings at idle by 10 to 30 uA (period about 65 to 130 ps, probe of
  V2 and exp2d4 runs): integrated over five cycles it leaves an error of order 1 fC (10 ps at 100 uA), which
  may be the non-monotonic points of A1_typ. Gear was tried on one point only; the bench stays on trap.
- Not run: the ten samples at the three corners on attempt 2, and make pump-pair.
