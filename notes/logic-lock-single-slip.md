# logic: a single cycle slip did not raise loss of lock

- Seen: the lock detector compared each window's clk_fb count (256 reference cycles) with 256 and
  allowed one edge either way, so one missing fb edge in lock changed one window's count to 255 and kept
  lock: the twin's own test held exactly that ("lock survives one edge of error", tests/test_logic_twin.py
  on the tree of commit 59d1f23). A phase slip of one reference cycle (6.67 ns) went unreported, and the
  windows had no memory of one another, so two slips in different windows did too.
- Cause: a per-window frequency check with a one-edge tolerance (needed for the edge that falls at a
  window's boundary) cannot tell the boundary edge from a slip.
- Fix: rtl/lock_det.sv keeps a running count e of fb edges less reference cycles (delta - 1 each cycle),
  which is floor of the fb phase in reference cycles; in lock it stays within a pair of adjacent values,
  and a span of two from the run's start is a slip (lol while locked, the run restarts). Lock is declared
  after K x M = 1024 cycles of one run, so the lock time from a settled loop is unchanged; lock bounds the
  mean frequency error under 2 / 1024 = 1953 ppm and, once locked, keeps the phase within an interval
  under two cycles wide. The twin follows; tests/test_logic_twin.py slips one edge either way and sees lol;
  the logic bench's slip_one_cycle case withholds one clk_fb edge from the logic in lock with the MASH
  running and sees lol 7 cycles later (e had taken -1 and 0 since lock), and fine_step_no_lol steps the
  fine code in lock with no lol (`python3 benches/logic.py`, model with the logic, on the tree of
  commit 1718475).
- Limit: a one-cycle slip is certain to be seen once e has taken both values of its pair (fb edges on both
  sides of the reference edge, as the modulator spreads them); with every fb edge on one side, e sits on
  one value and a one-cycle slip looks like a move to the pair's other value. A slip of two cycles is
  always seen.
