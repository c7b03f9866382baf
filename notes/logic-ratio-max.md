# logic: the ratio register's upper bound let N up to 24.6002 through

- Seen: tests/test_logic_rtl.py's check that the accepted range ends at 24.6 to the nearest 2^-20 failed:
  RATIO_MAX was 25795170, i.e. 24 + 629346/2^20 = 24.60019 (`python3 -m pytest -q tests/test_logic_rtl.py`
  on the tree of commit f2e5fbc, where this note was written).
- Cause: 24.6 * 2^20 was taken as 25795169.6 (a slip in 0.6 * 2^20 = 629145.6 added to 24 * 2^20).
- Fix: RATIO_MAX = 25794970 = ceil(24.6 * 2^20), in rtl/regs.sv and the twin; the test now passes.
