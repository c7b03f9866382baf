# loop noise: .noise aborted on an input source without an AC value

- Seen: `noise v(b) vb dec 2 1k 1meg 1` on a DC source printed "Warning: Noise input source vb has no
  AC value", "doAnalyses: ac input not found", "noise simulation(s) aborted", and the later
  `setplot noise1` gave "Error: no such plot named noise1" (a probe deck at slow, 105 C, not kept in
  the repository, run on the tree of commit 2707f15, where this note was written).
- Cause: ngspice's .noise needs an independent source with an AC value as its input, even when only
  the output noise is read.
- Fix: every noise deck of tools/loop_noise.py has its own input, vnin (0 V, ac 1) across a 1 kohm
  resistor joined to nothing else, so no supply or hold source carries an AC value and that
  resistor's noise reaches no output; the output spectra are read from onoise vectors only.
- Seen on the same probe: in the integrated plot (noise2) the rppd's device total was 7.07e6 V^2
  where its sources summed to 6.09e-11 V^2; the spectra (noise1) are summed per source, never from a
  device total.
