# logic: registers unknown until the first clock under d_cosim

- Seen: with rst_n held low by the bench from t = 0, the modulator's outputs (and the ratio nets through the
  dac_bridge, at out_undef) stayed unknown until the first rising fb edge (4.4 ns in the cosim_check deck).
- Cause: d_cosim sets every Verilog input to 0 before the processes start, so Icarus sees no falling edge on
  rst_n and the asynchronous reset waits for the clock.
- Fix: the bench drives rst_n high at t = 0 and low at 0.25 ns; that falling edge clears every register at
  once. Released after a few fb cycles as before.
