# pfd: a flop whose request node was precharged by its clock lost the sense of frequency

- Seen: the first lean flop (stage b with a pmos precharge gated by ref, as in a two-stage TSPC stage)
  passed the pump bench at every corner without mismatch (-4.4, -9.0, -4.0 ps at typical, slow, fast;
  transistors, schematic, `python3 benches/pump.py --corner CORNER --rundir DIR` on that flop, before
  commit 232ed2e, where this note was written), but with fb 5% slow the up and
  dn outputs were on for 43.0 and 44.0 ns of 268 ns at typical (41.2 and 42.2 at fast, 105 C): no
  dominant output, where the former cell gave up 121.5 ns and dn 8.3 ns in the same deck
  (the detector's test deck with fb 5% slow, not kept in the repository).
- Cause: the request node bu was precharged high while ref was low, so a request that had not been
  answered by fb within ref's high half ended at ref's falling edge, and an fb edge that came while ref
  was low started a dn pulse that lasted until ref rose again: the detector acted on phase within half a
  period only, not as two flops.
- Fix: no clock precharge on bu: it is pulled low by the clock edge (MNU2 over MNU3) and high only by
  the reset (MPU4, gate au), and weak keepers fed by su = not bu hold it between edges. With fb 5% slow
  up is on 270.3 ns and dn 16.2 ns of 535 ns at typical, and the other runs of fb 5 and 10% slow and fast
  give the right dominant output at every corner (the same deck).
