# pfd: unequal loads on the four output lines skewed upb against dn

- Seen: typical corner pump bench, dt = 0: net charge -5.4 fC per cycle; the waveforms showed dn rising
  about 15-20 ps before up/upb switched.
- Cause: the pump's PMOS switch and its dummy (24-32u) load upb and up, while dn and dnb carried only the
  NMOS switch (4u): the lines driven by the same inverters switched at different times.
- Fix: gate-load dummies (MDXD, MDXB) on dn and dnb in cp, equal caps on all four lines; output stages
  inv_8 (inv_4 gave 160 ps edges once the lines carried the kick-compensation caps).
