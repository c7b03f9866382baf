# Bias cell layout: a decap whose drop missed its track

**Seen:** LVS: "in the layout, port vtlo lacks 1 cap_cmim top plate" (the pair XCDvtlo's top plate was a net
of its own).

**Cause:** the second row of decaps is shifted east by half a pair so that each pair's TopMetal1 can drop
between the pairs of the first row; the last pair's drop (Metal4 onto channel 0's vtlo track) fell east of
the end of channel 0's tracks, on a via pad alone.

**Fix:** channel 0's tracks run east to the last decap's drop.
