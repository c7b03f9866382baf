# pfd: with the former pass gate the lean detector's static phase error sat low

- Seen: with the former cell's pass gate (nmos 4u, pmos 6.72u) the lean detector's static phase error
  at slow over the ten samples ran from -29.06 to +13.56 ps, its mean about -10 ps, one sample within
  1 ps of the row's -30 ps (transistors, schematic, pump bench, /work/runs/w25-pfd/final_H5). With the
  pump's and bias cell's draws made the same for both detectors (the detector instanced after them, a
  bench copy in /work/runs/w25-pfd/pair), sample 9 at slow gave +6.5 / +1.6 / -1.3 ps (vtlo, vmid, vthi)
  with the former cell and -2.4 / -8.3 / -12.1 ps with the lean one: the lean detector gave the up side
  about 10 ps less charge.
- Cause: the pulses end when su falls; su now follows bu's rise through MPU4 instead of the former
  and2_2's sharp output, and the pass gate's nmos (the device that carries su's falling edge to upb)
  passes it sooner than inv_4 passes it to dn: in the detector's test deck upb rose 33 ps before dn fell
  (23 ps with the former cell; /work/runs/w25-pfd/explore/run_OLD_typical, tb_func_H4_typical_27).
  Moving the turn-on skew (both pass-gate devices 3u/5.04u) moved start and end together and the error
  by under 0.5 ps (/work/runs/w25-pfd/pg3).
- Fix: the pass gate's nmos 3u (pmos kept 6.72u): +2.9 to +3.8 ps (slow, samples 2 and 9,
  /work/runs/w25-pfd/pgn3). The ten samples a corner of the present cell are in /work/runs/w25-pfd/final.
