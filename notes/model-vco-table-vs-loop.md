# Model: the block runs' tuning curve and the closed loop's lock voltage differ by 78 mV

Seen: the typical block parameters (tests/cases/model_typical.json) reach 3.645 GHz on band 21 at
vtune 0.600 V, where the transistor lock run of the README (1.3 us, typical, band 21, fine 8)
settled at 0.523 V: at 112 MHz/V the loop's oscillator runs about 8.7 MHz (0.24%) above the block
measurement at the same vtune. From the loop bench's preset (0.565 V) the model therefore starts
36 mV below its lock voltage while the transistors start 42 mV above theirs: opposite frequency
errors, so the two phase-step responses differ for that reason alone (model: lock 1.99 us from
0.565 V, 1.67 us from its own preset 0.600 V; model runs of model/pll_model.py on those parameters by a
design script not kept in the repository, on the tree of commit aa6b329, where this note was written).
Cause: not settled. The block runs load the oscillator with buf and 20 fF a side; in the loop, buf
drives the divider (10 fF of wire and the first tspc23's clock) and the 50 fF clock-pin loads, vtune
carries the filter, and vdda is shared with the pump and bias. The cells in the work tree have also
changed since that run.
Fix (open): measure the tuning curve with the loop's loads; until then, compare the model and the
transistors from starts with the same offset from each one's own lock voltage.
