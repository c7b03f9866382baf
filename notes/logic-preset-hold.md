# logic: the preset hold ended before vtune reached vmid

- Seen: the sequencer held the preset for 256 reference cycles (1.7 us) before the band search's first
  trial, whose count starts 32 cycles later, about 1.92 us after pd's fall. On the bias_dc bench's deck
  (the bias cell, the pump's preset switch MTN/MTP and the drawn filter lpf, transistors (schematic),
  vtune saved, from the filter at vdd as power-down leaves it; design runs of a script not kept in the
  repository, on the tree of commit de5c395) vtune was then still 21 to 123 mV from vmid over the three
  corners at -40 and 105 C: 0.4 to 2.3 of the search's counts at 130 MHz/V (one count is f_vco / 512,
  6.86 MHz at 3.51 GHz, 52.7 mV), so the search's first trial (band 16, the most significant bit) was
  judged on an oscillator still slow.
- Cause: the hold was set for the bias cell's start (about 1 us), not for the filter's charge through the
  preset switch: C2 (147 pF) behind R1 (10.0 kohm), vmid's 0.5 kohm and the switch. Its tail decays with
  1.2 to 2.7 us at fast and typical (-40 and 105 C) and slow, 105 C, and with about 5.4 us at slow, -40 C,
  where the switch passes 0.57 V of a 1.14 V supply with both devices barely on. Times from pd's fall to
  within 13.2 mV (a quarter of a count) of vmid: 2.57 / 2.93 us (fast, 105 / -40 C), 3.82 / 5.12 us
  (typical), 6.51 / 13.90 us (slow); to 26.4 mV (half a count) at slow, -40 C: 10.22 us.
- Fix: T_PRESET = 1712 cycles (11.41 us) in rtl/seq.sv and the twin; the first count starts about 11.62
  us after pd's fall, 1.14 times the slowest point's time to half a count. vtune is then within 1.8 mV
  of vmid at five of the six points and 20.3 mV (0.38 of a count at 130 MHz/V) at slow, -40 C. Cost:
  9.71 us more on every pass through the preset; the logic bench's cold starts (N = 23.4 and 24.6) lock
  36.41 us after reset (model with the logic, `python3 benches/logic.py`), under the 40 us row by 3.6 us.
- Open: a quarter of a count at slow, -40 C would take a hold of about 2100 cycles and a cold start near
  39 us; a stronger preset switch in the pump (MTN/MTP wider) would shorten that corner's tail instead.
  Not done here (the pump cell is not part of this change).
