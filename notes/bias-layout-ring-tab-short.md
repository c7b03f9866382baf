# Bias cell layout: a guard-ring tab shorted vbp to vdd

**Seen:** the first `signoff extract signoff/bias.toml bias` of layout/bias.tcl failed: "the ports vbp and vdd are
shorted".

**Cause:** each device's guard ring was tied to its rail by a Metal1 tab, a via1 and Metal2, placed 0.3 um east
of the ring's south-west corner. In a single-finger pmos (MPPD, w 1u, l 0.13u) the ntap ring's west side lies
only 0.51 um from the first source/drain strip, so the via's Metal2 pad (0.3 um) overlapped that strip's
Metal2: MPPD's drain (vbp) was joined to its ring (vdd).

**Fix:** the tab sits on the ring's corner itself (proc `ring`), 0.26 um clear of the first strip's Metal2 in
every device of the cell; the extraction then matched in its ports.
