# logic: MASH stepped twice a cycle under d_cosim

- Seen: the closed d_cosim check (cosim_check deck, typical corner, 1000 fb cycles at 150 MHz) decoded a
  ratio sequence that differed from the Icarus bench in 820 of 1001 cycles, with a mean ratio of 7.44
  instead of 8.30. A $display inside the module showed the first accumulator advancing by 2*frac per fb cycle.
- Cause: the adc_bridge had in_low = 0.45 vdd and in_high = 0.55 vdd. Between the two it outputs UNKNOWN, so
  each rising fb edge reached Verilog as 0 -> x -> 1: two posedge events, two clock cycles.
- Fix: in_low = in_high = vdd/2 on every adc_bridge that feeds a clock or an edge-triggered input of d_cosim.
  The same deck then matched the bench cycle for cycle.
