# vtmon: a wider hi input pair cut the offset but kicked vthi harder

- Seen: MH1/MH2 4u/0.5u (from 2u) with MH3/MH4 2u: hi's mismatch threshold over samples 1 to 4 at
  typical went from -13.0, +4.7, +18.4, -4.6 mV to -8.0, +2.6, +13.0, -1.6 mV, but the kick on vthi
  rose to 10.0 to 10.1 mV peak to peak at fast (-40 and 105 C), above the former cell's 7.3 mV
  (transistors, schematic, a ramp deck not kept in the repository and `python3 tools/sim.py CORNER
  benches/vtmon_check.spice DIR`, on that variant, on the tree before commit 232ed2e, where this note
  was written).
- Cause: the kick is the input pair's gate charge as its drains and source swing at each decision; it
  grows with the pair's width.
- Fix: the pair kept at 2u/0.5u, only the latch devices MH3-MH6 at 2u: samples 1 and 3 at -10.3 and
  +16.7 mV (from -13.0 and +18.4), vthi kick 5.3 mV at fast, -40 C (vtramp/N5_*, vtchk/N5_*). The
  mismatch offset of the hi comparator (about 10 mV per sample, the input pair's) stays open.
