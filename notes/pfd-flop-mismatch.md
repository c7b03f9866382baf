# pfd: small flop devices widened the static phase error under mismatch

- Seen: the lean detector with MNU2/MNU3 1u, MNU1 0.5u, MPU4 0.8u, MPU2 0.5u, MPU1 0.3u/0.3u (and the
  same on the dn side) met static_phase_error at every corner over the ten samples, but with a wider
  spread than the former cell: typical -19.93 to +9.80 ps, slow -27.34 to +12.78 ps, fast -15.29 to
  +4.96 ps, sample 9 the worst at each (former cell: -12.97 to +4.01, -16.83 to +8.16, -9.07 to +3.63;
  transistors, schematic, pump bench: `python3 benches/pump.py --corner CORNER --seed N --rundir DIR`, seeds 1 to 10, on those sizes,
  before commit ce75b39, where this note was written). The switches' turn-on skew spread
  from -26.7 to +1.0 ps over those runs, and the pulses were 236 ps long at typical and 320 to 340 ps at
  slow near zero offset (about 205 and 296 ps with the former cell).
- Cause: the flop's devices sit in the paths that start and end each pulse (MNU2/MNU3 pull bu low at
  the clock edge, MNU1 and MPU4 clear it at the reset), and at 1u and less their threshold mismatch
  moved each side's edges by several ps; the longer overlap multiplied the pump's own current
  mismatch further.
- Fix: those widths doubled (MNU2/MNU3 2u, MNU1 1u, MPU4 1.6u, MPU2 1u, MPU1 0.6u/0.3u), which also
  shortens the overlap to about the former cell's: sample 9 at slow -19.2 ps (from -27.3), at typical
  -13.8 ps (from -19.9) (the same bench at sample 9, on the tree of commit ce75b39). The ten samples a
  corner of the present cell: `python3 benches/pump.py --corner CORNER --seed N --rundir DIR`, seeds 1 to 10 at each corner, on that tree
  (xschem/pfd.sch gives them).
