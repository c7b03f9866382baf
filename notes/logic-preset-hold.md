# logic: the preset hold ended before vtune reached vmid

- Seen (an estimate, not a run: the model's cold start then drove vtune to vmid with no source
  resistance): the sequencer held the preset for 256 reference cycles (1.7 us) before the band search's
  first trial, whose count starts 32 cycles later, 1.92 us after pd's fall. The preset path (vmid's
  0.43 to 0.53 kohm and the pump's preset switch MTN/MTP into the filter, whose C2 of 147 pF sits behind
  R1 = 10.0 kohm) settles with (R1 + Rs + switch) C2, which the bias cell's text puts at 1.8 to 2.9 us with
  R1 at 13.15 kohm, about 1.4 to 2.4 us with R1 at 10.0 kohm. From 0 V, as one pole, vtune is then still
  0.15 to 0.27 V from vmid when the first trial (band 16) is counted: 2.9 to 5.1 of the search's counts
  (one count is f_vco / 512, 6.86 MHz at 3.51 GHz, 52.7 mV at 130 MHz/V), so the most significant bit
  of the search was judged on a slow oscillator.
- Cause: the hold was set for the bias cell's start (about 1 us), not for the filter's charge through the
  preset switch.
- Fix: T_PRESET = 1712 cycles (11.41 us) in rtl/seq.sv and the twin: from pd's fall to the first count,
  1744 cycles (11.63 us) = 3.0 us x ln(632 mV / 13.2 mV), a quarter of a count at the highest gain with a
  3.0 us pole (1.25 times the slow corner's estimate) from 0 V to vmid at its highest (0.632 V, fast).
  Cost: 9.71 us more on every pass through the preset; the logic bench's cold start at N = 23.4 locks
  36.41 us after reset (model with the logic, `python3 benches/logic.py`), under the 40 us row.
