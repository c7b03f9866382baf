# Bias cell layout: a second build read the first one back

**Seen:** on the second run of layout/bias.tcl, Magic's log said "Timestamp mismatches found" and "Cell ... would
end up on top of an identical copy of itself", and the GDS held the devices of both runs.

**Cause:** the script opens the cell with `load bias` in build/layout, where the first run had saved bias.mag:
Magic read that layout back and the script drew a second one over it.

**Fix:** the script deletes build/layout/bias.mag before `load bias`, so every build starts from nothing (only
the cell's own file: another cell's layout in the same folder is left alone).
