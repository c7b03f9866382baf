# Pump: static phase error of -20 ps at the loop's pump code

**Seen:** at icp = 3 (the loop's code, 100 uA) the pump bench gave a static phase error of -20.1 ps
at the typical corner without mismatch, against -9.1 ps at icp = 7 (`python3 benches/pump.py --corner
typical --icp 3 --rundir DIR` and `--icp 7`, on the tree of commit 2a0a0c8, where this note was
written); with mismatch at icp = 7, seeds 1 to 3 gave -6.3, -19.4 and +11.3 ps. The
specification holds every one of ten mismatch samples within 30 ps at each corner.

**Cause:** at icp = 3 the pump sources 100.4 uA and sinks 104.2 uA with its output at 0.6 V (the
pump bench's current runs), a 3.7% mismatch that the code-7 setting (197.8 and 197.0 uA) does not
have; the detector keeps up and dn both on for about 470 ps after each edge, so the mismatch alone
costs about 0.037 x 470 ps = 17 ps.

**Fix:** the redesign of the detector's reset path and the pump's sink, and the narrower drift
window, are recorded in notes/pump-static-error-redesign.md (attempts 1 to 4).
