# div: the first ratio was lost when the divider started from its power-down state

- Seen: benches/div.py at the slow corner, -40 C, with the divider started from its power-down state
  (its start run with pd high, its nodes held at those values through the operating point) and its first
  power-down design (An held low in every cell, cell 3's modin tied high, the ratio latches' storage
  nodes held low): every step from 3.9 GHz down failed with "seen [5 .. 13]": N = 20 was never judged,
  though every period judged was right. fb rose at 0.20 ns and next at 12.37 ns, 47 input periods of
  3.9 GHz (design runs of the bench's deck, transistors, schematic).
- Cause: with An low in every cell A is high, and with cell 3's modin high every modout was high: the
  state at the end of a divide cycle. At the first clk edge the retiming flop took m0 high, the bench's
  ratio counter stepped on that fb edge, and the period of code 4 began before the judged window (from
  1.5 ns) and lasted the irregular first cycle.
- Fix: cell 3's modin is pdb (spice/div.spice): in power-down m3 and with it every modout are low, no
  end of cycle is stored, and the ratio latches stand transparent, so their storage nodes need no hold
  (the four nmos that held them are gone). `python3 benches/div.py slow DIR -40` at commit 3a27c15: 3.9 GHz
  passes with every ratio from 20 to 29 judged.
