# VCO regulator: the divider misses 3.9 GHz at the slow corner at the regulated swing

**Seen:** with vco_core's amplitude regulator (commit fcd7f76), the VCO's settled single-side swing on
band 31 at vtune 0.9 V is 0.276 to 0.291 V at the slow corner, 105 C, and 0.288 to 0.299 V at -40 C
(fine 0 and 15; stress mode of benches/vco.py, `python3 benches/vco.py --stress --corner slow --temp T
--dir DIR` at commit fcd7f76, transistors (schematic)), against 0.422 and 0.338 V with the former fixed
tail. The div bench driven at that swing (`python3 benches/div.py slow DIR T SCALE`, SCALE 0.65 at
105 C and 0.85 at -40 C, at commit fcd7f76) divides right only to 3.45 GHz at 105 C (3.6 GHz fails on
the retiming window of notes/div-retiming-window.md, 3.9 GHz fails) and to 3.6 GHz at -40 C; at SCALE
0.75 at 105 C (0.317 V) and 1.0 at -40 C (0.338 V) it passes 3.9 GHz (the same bench, same commit).
buf's duty stays inside 45 to 55%: the buf bench's worst 48.21% at -40 C and 48.49% at 105 C
(`python3 benches/buf.py slow DIR T` at commit fcd7f76; its START of 8 ns lies inside the regulator's
start-up, where the swing is still larger than settled), and 49.08 to 49.55% in a design run of the
same bench with its START at 30 ns, once the regulator has settled (same commit).

**Cause:** the regulator's target does not depend on vdd (the replica follows vdd, the detector rides
on the tank about vdd), so it gives the slow corner (1.14 V) the same swing as the fast corner (1.26 V),
where the pair's drain-bulk limit of 1.6 V (vdd plus the swing) leaves no more than about 0.32 V. The
divider at the slow corner needs more than 0.274 V (at most 0.317 V) a side at 105 C and more than
0.287 V (at most 0.338 V) at -40 C at its input buffer to reach 3.9 GHz,
which the slow corner's own limit (1.6 V - 1.14 V) would allow.

**Fix (not built):** a target that falls with vdd, by about 0.4 V/V: then the fast corner keeps
about 0.30 V and the slow corner gets about 0.35 V. Weighed by estimate, not simulated: take pr from a
divider (ratio about 0.4, rhigh of some 100 kohm) between the replica's output and a vss-referenced
node that rises with temperature as the followers' Vgs falls (a bias-cell current mirrored by pmos into
about 0.5 V of rppd, which rises by about 0.27%/K against rhigh's flat drop), so that the threshold and
its temperature coefficient still cancel; it needs its own design runs at every corner, and a look at
the divider resistors' noise on pr.
Under sign-off the div bench still drives the divider at its SWING table's former
swings (0.338 and 0.422 V), so its divider_speed row does not see this; and `python3 benches/div.py
--vco-swing`, which measures from 8 ns, reads the regulator's start-up instead of its settled swing
(0.429 V at -40 C and 0.394 V at 105 C at commit fcd7f76). Open; the regulated tail was not kept
(notes/vco-device-voltage.md), and the SWING table now holds the fixed tail's swings measured again on
the coil with its temperature coefficient.
