# div: the power-down hold on An cost the 4.05 GHz step at the slow corner, cold

- Seen: with the hold MNpd at 0.3 um in each tspc23, `python3 benches/div.py slow DIR -40` gave
  fmax_ghz = 3.900: 4.05 GHz failed with two periods one input period long (N = 27 and 29 came out 28
  and 30), where the divider without power-down passed it (fmax_ghz = 4.050 at commit 0811431; transistors,
  schematic).
- Cause: MNpd's drain is the one load it adds to An (about 15 fF of gate: inv1, invb, flop A), on the
  path that already sets the slow corner's limit at 4.2 GHz (m1 reaching cell 0 within about 10 ps of
  its first chance to swallow: xschem/tspc23.sch).
- Fix: MNpd at 0.15 um, the least width: the same deck at 4.05 GHz passes with it, as it does without any
  MNpd, and fails with 0.3 um (design runs of the bench's deck at that step alone, slow, -40 C, commit
  3a27c15 with MNpd's width changed).
