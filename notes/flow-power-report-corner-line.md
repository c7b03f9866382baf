# flow: the bench's power reader stopped on a timing path's "Corner: fast"

- Seen: the first reading of a routed run (benches/flow.py --reports-only) stopped with
  "6_finish.rpt:50: corner fast has no power Total line".
- Cause: the final report (6_finish.rpt) prints "Corner: NAME" in every timing path of its
  report_checks sections as well as before each corner's report_power table; the reader took the
  first one, a hold path's, for the start of a power table.
- Fix: the reader looks only inside the report's "finish report_power" section (up to the next
  "=====" rule) and fails if that section or either corner's Total row is missing; the test case
  tests/cases/flow/finish.rpt keeps a timing path with "Corner: fast" ahead of the power section.
