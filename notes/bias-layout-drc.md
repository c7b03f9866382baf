# Bias cell layout: the kit's KLayout deck on the first clean LVS

**Seen** (`signoff run signoff/bias.toml`, drc):
- M1.d, 8 places: Metal1 under 0.09 um2 at the single-finger devices of l 0.13 um.
- M2.d and M3.d at one place: Metal2 and Metal3 under 0.144 um2.
- TV1.d, 6 places: TopMetal1 enclosure of TopVia1 under 0.42 um.

**Causes and fixes:**
- The generator draws a gate contact at both ends of a finger; the script reaches the top one, and the
  unused bottom one of a single finger of l 0.13 um is 0.51 x 0.16 um of Metal1 (0.08 um2). Proc `gate` grows
  it by 0.3 x 0.46 um for every single-finger device.
- The divider's guard rings were tied by a via1 and via2 stacked on a Metal1 tab, meant to land on channel 2's
  vss track, which ended at the block's east edge: the vias' pads stood alone. The vss track now runs east to
  the tab, and the tab's Metal2 is 0.3 x 0.6 um.
- The TopMetal1 drop of each decap pair ended 0.6 um below its TopVia1's centre, 0.39 um past the cut; it now
  ends 0.9 um below (0.69 um past the cut).

After these the deck reported no violation (`signoff run signoff/bias.toml`, drc).
