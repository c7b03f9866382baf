# Coil: a temperature coefficient on its resistance moves the loop's bandwidth out of its row (not kept)

**Tried:** the coil's pi model (xschem/coil.sch) with tc1 = 3.53e-3 /K about 27 C on its two series
resistors, the coefficient of the kit's own model of its aluminium wiring (the Rparasitic subcircuit of
the kit's ngspice resistor models, TC1 = 0.00353, TC2 = 0), their 27 C value set so that the corner's
coil_q holds at the corner's own temperature (a parameter coil_tq that each bench's header carried).
So Q at -40 / 27 / 105 C: typical 14.4 / 11 / 8.6, slow 16.7 / 12.8 / 10, fast 12 / 9.2 / 7.2 (the
whole DC coefficient: at 3.6 GHz the skin depth in aluminium, about 1.4 um, is under half of TopMetal2's
3 um, so the AC resistance rises more slowly; a bound). Commit a37319b, reverted in commit
6d6a885.

**Seen** (transistors, schematic, on the cells of commit af9b65f with that coil):
- The VCO's swing follows Q, since the fixed tail (40 copies of the bias cell's diode) sets the current:
  single-side on band 31 at vtune 0.9 V (`python3 benches/div.py --vco-swing CORNER TEMP DIR`) 0.563 V
  at typical, -40 C (0.474 V before), 0.460 V at typical, 105 C (0.549), 0.518 V at slow, -40 C (0.338),
  0.488 V at fast, 105 C (0.686); slow, 105 C and fast, -40 C, the corners' own temperatures, unchanged.
- The tuning curves follow the swing (a larger swing averages the varactor over more of its C-V curve):
  the vco bench's gain on the band nearest 3.645 GHz (`python3 benches/vco.py --corner C --temp T --dir
  DIR`) 81.8 MHz/V at slow, -40 C (127.2 before), 91.9 at typical, -40 C (116.0), 116.3 at typical,
  105 C (104.2), 75.0 at fast, 105 C (82.4); fmin 3.46577 GHz at fast, 105 C (3.48901), fmax 3.69701 GHz
  at slow, -40 C (3.70508): the range rows still met, range_high by 0.19 %.
- The model's bandwidth follows the gain (model figures, `python3 benches/loop.py model --corner C
  --dir DIR` on the same cells, the model of this tree's monotone curves, fine table and charge table):
  at typical 1.77 to 2.33 MHz at 105 C (1.48 to 1.88 before) and 1.01 to 1.31 MHz at -40 C (1.44 to
  1.86); at slow 0.98 to 1.03 MHz at -40 C (1.82 to 1.88). The bandwidth row (0.975 to 2.025 MHz) is
  missed at typical, 105 C, on bands 11 to 13, and met by 0.5 % at slow, -40 C. The VCO's temperature
  coefficient (band 18, 0.6 V, -40 to 105 C, typical) became -33 ppm/C (-26 before), and the drift
  ramp's time error at slow rose from 18.2 to 63.9 ps (row: 75 ps); jitter at slow 0.551 ps (0.543).
- The device voltages at the fast corner, -40 C, its own temperature, are the same with and without
  the coefficient (1.834 V on the pair's drains); at the other ends they follow the swing.

**Cause:** with a fixed tail the amplitude is the tail's current times the tank's parallel resistance,
so a Q that moves by 1.7 times over temperature moves the swing and with it the oscillator's gain, and
the loop's bandwidth is proportional to that gain.

**Fix:** not built. A tail that holds the amplitude (notes/vco-device-voltage.md) would hold the gain
against Q as well; the coil's coefficient belongs with it. Until then the coil is modelled without a
coefficient, so the benches' -40 and 105 C runs use each corner's Q unchanged, which overstates Q hot and
understates it cold (signoff/pending, coil_temperature_coefficient).
