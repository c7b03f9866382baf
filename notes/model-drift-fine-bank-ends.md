# Model: the drift ramps reach the ends of the 4-bit fine bank at typical and fast

**Seen:** the model bench's two drift ramps, -40 -> 105 C and 105 -> -40 C over 100 ms each, each from
its own cold start (model, `python3 model/bench.py PARAMS.json RUNDIR` on the params of the CI run of
commit 358b854 with the preset path measured on that run's netlists; the pump's currents, vmid, vthi,
vtlo and the overlap following the temperature): at typical the downward ramp steps the fine bank
from 8 to 0 (8 steps) and reaches code 0 at ramp cycle 13487865 (about -25 C); at fast the upward
ramp steps it from 8 to 15 and reaches 15 at ramp cycle 11387843 (about 70 C), sets sat_hi at cycle
12182927 (about 78 C). The bench fails on both, as it must. At slow neither ramp steps at all (vtune
0.560 to 0.647 V). No loss of lock anywhere; worst time errors 48.3 / 62.9 ps (typical, up / down),
36.3 / 27.4 ps (slow), 33.7 / 44.6 ps (fast).

**Cause:** the bank spans -10.54 to +9.15 MHz at typical and -8.92 to +7.88 MHz at fast about its
middle code (vco.fine_hz of those params), while the oscillator at vmid on the band chosen drifts by
14.9 MHz (typical, band 21) and 19.5 MHz (fast, band 11) from -40 to 105 C; vtune's window takes the
rest only where the search left vtune near vmid, and the search leaves it up to +108 to +174 mV off
vmid (the band search's spread over N). The ends are no margin: a ramp at the top code cannot follow a
further drift.

**Fix:** a wider bank (5 bits, middle code 16). The model bench takes the bank's width and middle code
from the params (vco.fine_hz, vco.fine_mid), checks them against the logic's twin (its reset fine
code), and fails a ramp that reaches code 0, the top code or a sticky end flag, so the wider bank's
figures show there once its block measurement and logic are in.
