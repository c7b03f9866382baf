# Loop: the operating point failed after the filter was resized

**Seen:** with the new filter (R1 = R3 = 13.4 kohm) the closed-loop deck's operating point failed
at every stage (dynamic and true gmin stepping, source stepping, transient op: "timestep too
small"), with NaN on the reference inverters' nodes (the loop bench's deck at typical, first
attempt, on the tree before commit 2a0a0c8, where this note was written). The old deck had converged only through source stepping, after one to two minutes.

**Cause:** the divider's TSPC cells have nodes that float at DC (their only paths are through off
transistors), so the DC matrix is nearly singular; the balance that let source stepping through
was lost with the new filter's node impedances.

**Fix:** `.option rshunt=1e8` in the loop deck, as the div bench already has: 100 Mohm from every
node to ground. The operating point now converges by dynamic gmin stepping in 14 s. Its effect on
the loop: 6 nA of leak at mid-rail, 0.4 ps of static phase error against the 100 uA pump; on a 5 fF
dynamic node a 0.5 us time constant against a 2 ns hold.
