# buf: starting the duty deck from power-down moved the duty at the slow corner, cold

- Seen: the buf bench's deck with buf and the divider in power-down until 20 ps (pd from a kit buffer,
  falling before the tank's kick), slow corner, -40 C, band 21: clk's duty 46.71% over the measured
  cycles, its worst cycle 25.40%, against 49.11% and 48.96% when the deck starts from its operating point
  (design run of the bench at that stage of the power-down design, transistors, schematic).
- Cause: released from power-down, stages 1 and 2 rebuild their bias through their 20 kohm resistors into
  about 85 fF (1.7 ns a time constant) and stage 3 its own through rf3 (3 ns); at ss, 1.14 V, -40 C that
  is not over by the bench's START (8 ns).
- Fix: the duty decks run with pd low from the start, as before; the power-down state is only their start
  run's (the operating point's start; the divider's nodes held at their power-down values), and the
  power-down current has a deck of its own. `python3 benches/buf.py slow DIR -40` at commit 144a1b7:
  duty_pct = 48.68 (48.45 before power-down, commit 0811431).
- Also seen: the power-down deck, a 10 ms transient, ran for minutes at the fast corner, 105 C, with the
  duty deck's kick into the tank (the unpowered tank rings through the long transient's steps) and in
  1 s without: the power-down deck has no kick.
