# Model bench: the charge table's far points measured off the hold, and short of the pump's charge

**Seen:** the first charge table at typical (model/blocks.py ChargeTablePlan, the pump bench's offset
decks at 17 pin offsets from -1.2 to +1.2 ns, icp 3 and 4; a design run of the table's runs alone through
a strict Runner of one process, on the tree of commit 2461848 with the decks' title of commit cb33162)
read the charge a cycle against the offset from -1200 to -700 ps as 0.0916 fC/ps at icp 3, and from +700
to +1200 ps as 0.0872 fC/ps, 2 to 3% under the pump's DC currents (the pump sweep at typical: 94 to 95 uA
up, 92 to 93 uA down near mid-rail). The filter's input, started at mid-rail (0.601 V), opened the
measured window at 0.709 V and closed it at 0.751 V at -1.2 ns (0.536 to 0.509 V at +0.7 ns); within
+-20 ps it stayed within 5 mV.

**Cause:** the pump bench's decks hold the pump output with the lpf cell, its nodes started at the hold:
a point far from the zero moves the filter with its own charge (117 fC a cycle at -1.2 ns into 2.1 pF
that relaxes with R1 C1 of about 28 ns, longer than the 6.7 ns period), so each far point measures the
pump at its own output level, not at vmid; and the ammeter sits between the pump's output and the
filter, so the charge that the moving level puts on the pump's own output node and wire (item 6's
c_in_f, which the model adds to C1) is not counted: 2.5 fC of 119 a cycle at -1.2 ns, 3.7 fC of 115 at
+1.2 ns (icp 3).

**Fix:** each point keeps its own output level (the mean of the filter's input at the window's ends),
at which the model takes the pump's DC currents for that point (r_k = Q_k - Q_model(dt_k, v_k)), and its
charge is the ammeter's plus c_in_f(v) times the level's change over a cycle. In `python3 benches/loop.py
model --corner typical --dir DIR` at commit feb9ce0 the far slopes (300 to 1000 ps, the table referred to
the output at 0.602 V) came to 0.0962 and 0.0916 fC/ps at icp 3 against DC currents of 95.1 uA up and
92.4 uA down there, within about 1%.
