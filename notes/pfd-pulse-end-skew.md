# pfd: with the former pass gate the lean detector's static phase error sat low

- Seen: with the former cell's pass gate (nmos 4u, pmos 6.72u) the lean detector's static phase error
  at slow over the ten samples ran from -29.06 to +13.56 ps, its mean about -10 ps, one sample within
  1 ps of the row's -30 ps (transistors, schematic, pump bench: `python3 benches/pump.py --corner CORNER --seed N --rundir DIR`, seeds 1 to 10,
  with that pass gate, on the tree of commit ce75b39, where this note was written). With the pump's and
  bias cell's draws made the same for both detectors (the detector instanced after them, in a copy of the
  bench not kept in the repository), sample 9 at slow gave +6.5 / +1.6 / -1.3 ps (vtlo, vmid, vthi)
  with the former cell and -2.4 / -8.3 / -12.1 ps with the lean one: the lean detector gave the up side
  about 10 ps less charge.
- Cause: the pulses end when su falls; su now follows bu's rise through MPU4 instead of the former
  and2_2's sharp output, and the pass gate's nmos (the device that carries su's falling edge to upb)
  passes it sooner than inv_4 passes it to dn: in the detector's test deck upb rose 33 ps before dn fell
  (23 ps with the former cell; the detector's test deck, not kept in the repository, at typical).
  Moving the turn-on skew (both pass-gate devices 3u/5.04u) moved start and end together and the error
  by under 0.5 ps (the pump bench, slow, samples 2 and 9, on that variant's netlist through `--cells DIR`).
- Fix: the pass gate's nmos 3u (pmos kept 6.72u): +2.9 to +3.8 ps (slow, samples 2 and 9, the same
  way). The ten samples a corner of the present cell: `python3 benches/pump.py --corner CORNER --seed N --rundir DIR`, seeds 1 to 10 at each
  corner, on the tree of commit ce75b39 (xschem/pfd.sch gives them).
