# logic: Icarus refused band_search's helper function named dist

- Seen: `iverilog -g2012` stopped on rtl/band_search.sv with "syntax error ... I give up on this function
  definition" at `function automatic logic [12:0] dist(...)`, and on every call of it.
- Cause: `dist` is a SystemVerilog keyword (the distribution operator of constraints), so it cannot name a
  function.
- Fix: the function (|count - M|) is named `miss`; the RTL builds in Icarus and in the flow's yosys.
