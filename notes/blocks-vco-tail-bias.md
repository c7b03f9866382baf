# Model: the VCO's tuning curve 0.2% below the loop's

**Seen:** the block measurement's tuning curve put 3.645 GHz on band 21 at 0.600 V (typical), where
the README's transistor lock run settled at 0.523 V: a start from the model's preset would carry
about 8 MHz of frequency error. Four short decks of the VCO alone at band 21, fine 8, vtune 0.523
then 0.600 V (design decks not kept in the repository, on the tree of commit aa6b329, where this note
was written; typical, trtol 7, 5.4 ps steps) gave, at 0.523 / 0.600 V:
- tail from the 100 uA stand-in and its diode, buf loaded by 20 fF: 3.6361 / 3.6448 GHz
- the same with the loop's loads on buf (the divider, the clock pin, the wire): 3.6362 / 3.6448 GHz
- tail from the bias cell itself, buf lightly loaded: 3.6427 / 3.6520 GHz
- bias cell and the loop's loads: 3.6427 / 3.6520 GHz

**Cause:** the stand-in (100 uA into one copy of the bias cell's diode device, copied from the vco
bench) does not give the tail current that the bias cell's vbtail gives; the tank's swing, and with
it the varactor's mean capacitance, differ. The loads behind the buffer move the tank by 0.003%.

**Fix:** model/blocks.py's VCO deck takes vbtail from the bias cell (pd low), as the loop does. The
vco bench keeps its stand-in (its cells are the VCO's own and the buffer), so its figures sit about
0.2% lower in frequency than the loop's VCO.
