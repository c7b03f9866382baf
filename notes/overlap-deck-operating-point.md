# Block measurement: the detector's overlap deck fell back to gmin stepping at typical, 105 C

- Seen: the clean-clone CI run of commit dcc7cae failed: the model bench at typical stopped with
  "ngspice reported 'Note: Starting dynamic gmin stepping'" on its overlap deck at 105 C (overlap_t+105),
  which the strict block-measurement Runner rightly refuses; phase_margin then had no typical figure
  and the filter fault (lpf_c2_count) could catch nothing. The slow and fast corners had passed.
- Cause: the deck ran after a start run (a 300 ns switch-on from 0 V, ignoring .ic), whose state left
  the filter's nodes near 0.15 V, while the deck itself held the filter at vdd/2 by .ic: Newton's
  iterations from that inconsistent start failed at that one temperature. Holding the pump output at
  vdd/2 by a source in the start run as well (so the two agree) failed at four other points instead
  (typical 27 C, slow -40 C, fast 27 and -40 C; model/blocks.py overlap_deck's docstring).
- Fix: the overlap deck is one that powers up (power_up, no start run, no Newton from a guess), its
  pump output held at vdd/2 by a source, as the pump current deck holds it; the filter is left out (the
  source sets its input). The switch-on runs to SWITCH_ON_STOP (3 us) rather than START_RUNS' 300 ns:
  at slow, 105 C vbn was 0.387 V at 300 ns and 0.432 V at 3 us, the bias cell not yet started
  (tools/loop_noise.py's decks had met the same, notes/noise-operating-points.md); the node-load decks
  take the same switch-on. On the CI run's netlists of commit cb5948f, all nine corner and temperature
  points then reached their operating points, the overlap within 0.05% between the two switch-on
  lengths and within 0.5% of the former deck's (typical, 105 C: 204.5 against 203.5 ps, the latter
  from gmin stepping). Design runs of model/blocks.py's overlap_deck by a script not kept in the
  repository; the model bench at typical and slow then ran through (`signoff sim signoff/pll.toml
  model --corner C` at commit 2b5bfb4), and the CI run of commit d094a8e was green.
