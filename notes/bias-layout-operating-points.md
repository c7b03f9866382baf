# Bias cell bench: operating points reached by gmin and source stepping

**Seen:** in `signoff run -j 1 signoff/bias.toml` at commit 0811431 (transistors (extracted layout)),
the log of run 3 (preset low) at slow, -40 C read "Starting dynamic gmin stepping ... failed",
"True gmin stepping failed", "source stepping failed", "Transient op started ... finished
successfully", on the capacitance-only extraction and on the one with wire resistance alike. With
resistance (`parasitics = "rc"`), runs 2 and 3 at slow, 105 C read "Starting dynamic gmin stepping",
"Dynamic gmin stepping completed". The bench looked only for "singular matrix" and passed all three.

**Cause:** run 3 held preset low from t = 0, so the filter (cpout, lz, vtune) hung behind the preset
switch's two off devices and rested on leakage alone against the rppd bodies: at -40 C a few fA either
way, and Newton's iterations from zero did not settle it (a .nodeset of the filter at 0, 0.025, 0.3,
0.6 or 1.14 V did not either; without either switch it converged). On the extraction with resistance,
the pd-high operating point (the cell off) took gmin stepping from zero; `.option itl1` at 300 or 1000
did not change that.

**Fix (benches/bias_dc.py):** a log that shows "singular matrix", gmin stepping, source stepping or
the transient ramp ("transient op") now fails the run (FALLBACKS). Run 3 starts with preset high, as
run 2, and lowers it at 50 ns (T_PRESET), before pd falls at 100 ns, so the filter is left at vdd by
the same operating point. Runs 2 and 3 get the cell's power-down state as .nodeset (OFF_STATE: n1,
vbn, vbtail, st, pdb and nr at vss, vbp, the divider and the filter at vdd; the inner nets only where
the netlist names them), a start from which Newton's iterations go on. All six points of both
extractions then converge directly (commit 99424da; the run logs hold no stepping line), and
start_ns did not move where the earlier runs had converged (slow, 105 C with resistance on 0811431's
layout: 1309.2 ns both ways).
