# VCO noise: a second .noise in one deck wrote the wrong plot

**Seen:** the forced-state deck (tools/vco_noise.py, noise_run, slow corner; a design run of the tool's
first version on the tree of commit af380bd, where this note was written) stopped with "Error: no such plot named noise3" at its second phase, and
noise_1.raw held the integrated noise instead of the spectrum.
**Cause:** ngspice numbers its plots from one counter shared with the .op and .ac plots of the same
deck (op1, noise1, noise2, ac2, noise3, ...), so the spectrum of the k-th .noise has no fixed name.
**Fix:** `destroy all` before each .noise: its spectrum is then always noise1 (`setplot noise1`, then
`write`); the same before each .ac and .op, which also keeps the deck's memory flat over the phases.
Before that, a .noise whose input was the forcing source itself stopped with "Noise input source vfp
has no AC value": the input is now a dummy source (vdum, ac 1, across 1 kohm) that reaches nothing.
