# logic: $isunknown gave 1 on known values in Icarus 13

- Seen: the MASH bench (tests/rtl/tb_mash111.sv) reported every output as unknown after reset, although the
  values printed were 0..15. A three-line module reproduced it: `$isunknown({a, b})` with a signed and an
  unsigned 4-bit logic, both known, printed 1 in one $display and 0 in another.
- Cause: an Icarus 13 fault in $isunknown on a concatenation (not pursued further).
- Fix: the bench tests `(^{dn, ratio}) === 1'bx`, which is x exactly when some bit is x or z.
