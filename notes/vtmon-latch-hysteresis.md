# vtmon: the hi comparator kept its last decision for 13 mV past vthi

- Seen: with vtune 10 mV above vthi the former cell read hi = 0 at typical, 105 C; with vtune 10 mV
  below vthi it read hi = 1 at fast, -40 and 105 C (the deck of commit 232ed2e, where this note was
  written, `python3 tools/sim.py CORNER benches/vtmon_check.spice DIR` and at the other temperature end,
  on the former monitor; transistors, schematic). A slow ramp of vtune through vthi (typical, 27 C)
  switched hi at +13.7 mV going up and at -12.6 mV going down: 26 mV of hysteresis (a ramp deck not
  kept in the repository, on the former monitor). The lo comparator switched within 0.5 mV either way.
- Cause: ha and hb entered the kit nand2 SR latch at the A input, the nmos next to the output. Its
  gate capacitance depends on the latch's state (with the other input high its channel sits at 0 V and
  is fully inverted; with it low the series node floats near vdd - Vt), so the held state loaded ha
  and hb unequally, and the side that had won before was slower to fall again.
- Fix: ha and hb at the nand2's B input (the nmos at vss, its channel at 0 V whatever the state); the
  latch outputs drive hi directly. The ramp then switched within -1.1 to +2.3 mV of vthi (the
  decision toggles cycle by cycle in that band as each decision's kick moves the inputs; the former
  cell with only this change, the same ramp deck), and every decision at 10 mV either side was right at
  every corner at -40 and 105 C (benches/vtmon_check.spice through tools/sim.py on that cell, and on the
  present cell of commit 232ed2e).
