# Model: the fractional spur with the detector and pump as measured

**Seen:** with the detector and pump set by the measured charge table (model/blocks.py item 2b,
pll_model's ChargeTable), the model bench's frac_spur_dbc at typical went from -47.98 dBc to -19.45 dBc,
against the stretch row's -45 dBc: `python3 benches/loop.py model --corner typical --dir DIR` at commit
feb9ce0 (UVULA_BLOCK_JOBS=2), and the same bench's model part of commit e01b9fc (`python3 model/bench.py
PARAMS.json`) on the params that run measured, which gives the earlier run's figures of e01b9fc to the
last digit. The worst lines sit at the fractional offset itself: -20.15 dBc at 146.5 kHz for
N = 24 + 2^-10, -19.45 dBc at 585.9 kHz for 24 + 2^-8, -26.6 dBc at 2.34 MHz for 24 + 2^-6 (all
model figures). Scaling the table's departure from the model's own pulses (r) by 0.5, 0.25, 0.1 and 0
gave -24.8, -30.4, -37.8 and -50.6 dBc at 24 + 2^-8: the spur follows r about 20 dB a decade.

**Cause:** the transistor detector and pump are not the model's ideal two-flop detector near zero. In
the table's decks (typical, icp 3, output started at vmid 0.601 V) the earlier flop's pulse, less the
offset, is 47.5 ps longer than the later one's far out when ref comes first (up 1427.7 ps at -1200.7 ps
against dn 180.2 ps) and 27.7 ps when fb comes first (dn 1424.6 ps at +1199.6 ps against up 197.3 ps),
but only 12.6 ps at zero (up 208.8, dn 196.2 ps). Taking each flop's delay from the far points (up
rises 27.7 ps, dn 47.5 ps after its pin), both pulses end about 225 to 228 ps after the later edge when
the edges are far apart and 9 to 19 ps later than that when they arrive together. So the charge a cycle is 2.3 times as steep within +-20 ps as far
out (0.207 and 0.232 fC/ps against 0.093 and 0.091 fC/ps), its least-squares slope within +-100 ps
0.159 fC/ps against 0.094 fC/ps from 300 to 1000 ps, and r, the table less the model's own pulses,
steps from +6 fC to -6 fC across zero. In lock the modulator spreads the pairs' pin offsets over
-0.53..+0.53 ns, about a third of them within +-100 ps (notes/model-loop-gain-detector-slope.md); at a fraction near an integer the modulator's pattern
changes slowly, at the fraction's own offset frequency, and with it the share of pairs in the steep
region and so the mean charge a cycle, which the loop answers with a phase shift of several ps at that
frequency.

**Fix:** open. It lies in the detector and the pump, outside the model: a detector whose reset delay
after the later edge does not depend on how close the edges are, or a lock point (a constant offset
current) far enough from zero that the modulator's offsets stay on one side of the bend (they span
about 0.9 ns). The model now reports the spur that the measured transfer gives; the row stays printed
with that figure.

**Now:** the detector's later pulse reaches its rail and the chain settles within it (xschem/pfd.sch,
notes/pfd-later-pulse-runt.md): the model bench's table is 2 to 3% steeper within +-100 ps than from 300
to 1000 ps, and frac_spur_dbc is -40.37, -41.02 and -38.29 dBc at typical, slow and fast (`python3
benches/loop.py model --corner C --dir DIR` at commit ad8e600), still short of the stretch row's -45 dBc
(signoff/pending, frac_spur_stretch).
