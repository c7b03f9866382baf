# CI: the sign-off run is out of time on a slower machine

**Seen:** the clean-clone `bash .ci/run` of commit bcfcbf3 on a machine of 8 AMD EPYC cores at
2.0 GHz took 141 minutes (CI stops at 120). The loop bench at typical and fast did not finish within
its 115 minutes and the model bench at typical and fast not within its 20; their rows gave no value
and the filter fault could not be judged. The loop at slow needed 113 minutes (7.59 s a simulated
ns; 4.82 in the affce7f run on an earlier machine), the model bench at slow 943 s (7.6 to 11.3
minutes a corner in the affce7f run). The landing CI run of commit 147050e, with the same loop
lengths, passed in 93 minutes.

**Cause:** the loop deck's cost is its devices' evaluation (88% of the transient time: the 562
transistors of spice/pll.spice and the bench's kit cells, at about 850 Newton iterations a simulated
ns, 3.7 an accepted point, in the typical timing run of notes/loop-simulation-time.md), so the run scales with the machine's speed a core;
the 115-minute bound of the loop bench and CI's 120 minutes leave a margin of 1.28 over the affce7f
run, and this machine is about 1.5 times slower a core.

**Fix (not yet made):** a deck about 1.6 times cheaper, so that the run's length falls without a
weaker block. The transistors of spice/pll.spice, counted from its netlist and the cells' (this
count only, no timing of each part): 562 in all, the divider 225 (four tspc23 cells of 34 and 89 in
its retiming and ratio logic), the detector 112, the pump 74, the VCO 68, the window monitor 48, the
bias cell 19, the buffer 16; the bench adds kit cells for the reference receiver and the ratio bits.
The divider is where a leaner cell would pay most. Until then CI's length depends on the machine it
runs on.

**Seen again, on 8 cores of an Intel Xeon at 2.0 GHz:** the clean-clone `bash .ci/run` of commit
21e6b38 took 114 minutes and passed (SIGNOFF OPEN): the loop bench ran 78, 83 and 96 minutes at
typical, slow and fast (5.47, 5.03 and 6.69 s a simulated ns), and the three fault runs, which start
when the last loop run ends, 17 minutes more (the filter fault's model runs the longest). Inside CI's
120 minutes, over its 100-minute aim, with the same fix still to make.

**Seen once more, on the same Xeon machine:** the clean-clone `bash .ci/run` of commit f565252 (the pump
with its two cascode branches, the divider with two more transistors a cell, the bias cell's wider ladder,
and signoff/cp.toml and signoff/bias.toml run first, under a minute each) took 124 minutes and passed:
the loop bench ran 83, 87 and 101 minutes at typical, slow and fast (5.72, 5.26 and 6.99 s a simulated
ns), and the three fault runs 21 minutes after it. That is over CI's 120 minutes on this machine; on
the machine of the landing runs (95 minutes for commit 93fe14d's tree) it is expected near 104. The
fix is still the cheaper deck above.

**Made since:** the deck 20% fewer instances (607 to 485: notes/loop-deck-instances.md), KLU, a start of
about 264 ps that locks within 600 ns of fb's first edge, and the block measurements side by side: the
clean-clone CI run of commit bee09f8 took 54 min 42 s on this kind of machine
(notes/ci-time-critical-path.md).
