# Noise model: the MASH noise that the pump's mismatch folds was left out

**Seen:** the jitter estimate carried the MASH 1-1-1's noise through the loop as a linear time error and
said that its folding by the pump's mismatch was not in it. With up alone sourcing I_up and down
alone sinking I_dn (delta = (I_up - I_dn) / Icp), the pump's charge a period holds delta |e| / 2 of the
detector's error e; the modulator's wander at the detector (192 ps rms) makes that a noise in the loop
band.
**Measured** (`signoff sim signoff/pll.toml model --corner slow` at commit b72f1cf; transistors, cp
and bias extracted; model estimate): tools/loop_noise.py's switch deck (the pump as the loop holds it,
its own bias cell, each switch alone and both on, one circuit a sample) gives delta +0.31% without
mismatch at the operating point's vtune (0.537 V), +1.22% at vtlo (0.477 V), -1.09% at vthi (0.666 V);
over the static phase error row's ten seeds the worst is +1.75% (seed 8) at 0.537 V and -2.85% (seed 6)
at vthi. The folded noise is 0.119 ps per 1% of delta: 0.339 ps at that bound (0.208 ps at the
operating point's vtune alone). benches/pump_dc.py's deck, whose bias comes from an ideal 25 uA
reference and whose up and down currents come from two copies of the pump, gives -1.93% without
mismatch at 0.537 V and -0.99 to -4.06% over the same seeds (a design run: benches/pump_dc.py's
measure() at slow on the extracted pump of commit 0811431, the header with the kit's mismatch sections
and seeds 1 to 10): its bias is not the loop's, so it is not used.

**Fix:** model/noise.py's fold_psd takes the MASH's own sequence, adds the static offset at which the
mean charge is zero, and carries (delta / 2)(|e| - mean |e|) as a time error through LP; the budget's
mash_fold is its share at the worst of the samples over the drift window (a bound for the row's
samples). tests/test_noise.py checks it on a white gaussian error of known spread, in delta^2 and
independent of delta's sign. **Open:** a sample here is its seed's draw of this deck, not the pump
bench's own draw; the detector's own curve (pulse shape against e) is not in it.
