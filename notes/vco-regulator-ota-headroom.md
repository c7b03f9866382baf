# VCO regulator: the OTA's mirror pinned its output (design run)

**Seen:** in the first design of the amplitude-regulated tail of vco_core (the OTA a nmos pair MA/MB,
4u/0.5u, on a 100 uA tail, with a pmos mirror of 4u/0.5u), the regulation never balanced: at the fast
corner, 105 C, the detector's pk stayed 0.13 V under the reference pr while the OTA's output gc sat at
0.77 V, neither at its top nor moving (design runs of the VCO with the bias cell's tail, a design script
not kept in the repository, on the tree of commit a37319b; an operating point of vco_core alone with
both tank nets at vdd gave db 0.45 V and gc 0.95 V).

**Cause:** the OTA's inputs sit high (pr about 0.75 to 1.0 V, the pair's sources near 0.35 V) and the
narrow mirror diode MPB needed 0.8 V of gate drive for its current, so db, MB's drain, fell to 0.45 V:
MB was in triode (0.11 V drain-source), its current no longer followed its gate, and the output could
not reach its top.

**Fix:** the mirror 20u/0.5u (db about 0.5 V under vdd, MB saturated), the OTA's tail 5 x 1u/0.5u
(about 100 uA). vco_core's text gives the sizes as built.
