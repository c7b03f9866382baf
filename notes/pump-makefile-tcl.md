# netlist: the Makefile's second --tcl option drops the first (no .subckt)

- Seen: `make build/xschem/pfd.spice` stopped with "xschem wrote no .subckt pfd"; the netlist had the
  .subckt line commented out (**.subckt).
- Cause: xschem keeps only the last --tcl option; the Makefile passes 'set top_is_subckt 1' and then
  'set undo_type memory' as two options, so top_is_subckt stays 0.
- Fix (for the Makefile's owner): one option, --tcl 'set top_is_subckt 1; set undo_type memory'. With that
  single option the pump cells (pfd, cp, bias, lpf, vtmon) netlist with their .subckt line.
