# logic: Icarus 13 has no array parameters

- Seen: `localparam logic [3:0] ICP_TABLE_RESET [32] = '{...};` (the band-to-icp reset table, the line that
  the loop model reads) stopped Icarus: "sorry: unpacked array parameters are not supported yet"; a packed
  `[0:31][3:0]` localparam gave "sorry: packed array parameters are not supported yet". Yosys (read_slang)
  takes both. Seen in `python3 benches/logic.py` (its Icarus build), on the tree of commit f2e5fbc, where
  this note was written.
- Cause: Icarus 13 does not implement array-valued parameters.
- Fix: rtl/regs.sv keeps the localparam line for synthesis (`ifndef __ICARUS__`) and, under Icarus, an
  identical line as a variable with an initialiser (ICP_TABLE_RESET_ICARUS) that the reset loop copies;
  tests/test_logic_rtl.py holds the two lines (and the twin's table) equal. A variable alone would not do
  for synthesis: yosys keeps an initialiser only as an init attribute, not as reset values.
