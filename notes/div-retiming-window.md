# div: fb's edges move near 3.6 GHz at the slow corner, 105 C, with the resized TSPC cells

- Seen: the model bench at typical (`signoff sim signoff/pll.toml model --corner typical` at commit
  2b5bfb4) gave div_headroom_pct = 2.0: its divider run at 3.991 GHz (1.068 times the VCO's highest
  frequency) failed with an fb interval of 1.764 input periods, so the headroom is that of its first run
  (3.813 GHz). At 1f70095, before the cells were resized (xschem/tspc23.sch; notes/div-power-down-speed.md),
  it was 6.9%. The run's waveform: fb rose at 16.020 ns, fell at 16.455 ns (not one input period
  later), then a 30 ps runt (16.462 to 16.492 ns); the retiming flop's stage-1 node xr rose to 0.74 V
  only, as clk rose (16.13 ns) just after cell 0's modout m0 fell (16.096 ns): a half capture.
- Swept: model/blocks.py's divider deck (submit_div: buf driven at 0.5 V a side through 75 ohm, the
  ratio stepping N = 19..29 from the ripple counter, fb loaded by two kit flops and a kit buffer; its
  judge fails an fb interval more than 0.2 input periods from a whole number), on the netlists of the
  model bench runs of commit 2b5bfb4 at each corner (typical 27 C, slow 105 C, fast -40 C), by a design
  script not kept in the repository; transistors, schematic:
  - slow, 105 C: fails at 3.600 GHz (the first interval 18.75 input periods, every later one 0.09 off a
    whole number, alternately long and short) and at 3.625 GHz (18.56; the later ones 0.39 to 0.44 off,
    about 110 ps); 0.03 off (about 8 ps) at 3.575 and 3.650 GHz, inside the judge's tolerance; clean
    (within 0.002) from 3.45 to 3.55 GHz and from 3.675 to 4.0 GHz in 25 to 50 MHz steps; 4.05 GHz
    divides N = 21 as 25.
  - typical, 27 C: clean from 3.45 to 4.05 GHz in 50 MHz steps; fails at 3.991 GHz (above).
  - fast, -40 C: clean from 3.45 to 4.05 GHz in 50 MHz steps.
  - The cells before the resize (commit 9f31bc9's tspc23, with its power-down), the same decks: clean
    (within 0.002) at slow, 105 C, from 3.55 to 3.70 GHz in 25 MHz steps, and at typical at 3.991 GHz.
- Cause, as far as run: the point at which the retiming flop in spice/div.spice half-captures m0 moved
  into the output range at the slow corner, 105 C, with the wider modout path and inv1 of the resized
  cells; a frequency at which m0 changes within the flop's aperture exists at every corner (as for flop
  B of cell 0, notes/div-power-down-speed.md), and the resize that took cell 0's swallow point above
  3.9 GHz brought this one to about 3.6 GHz there. The loop bench runs at 3.645 GHz, between 3.625 GHz
  (110 ps) and 3.65 GHz (8 ps): its slow lock_tie_pp_ps of 12.5 ps against 10.6 ps at 1f70095 may hold
  some of it (not separated).
- Tried, not kept (the same sweep): the retiming flop clocked from clk through two kit inverters
  (inv_1, inv_2): typical and fast clean from 3.45 to 4.05 GHz in 25 MHz steps, but slow, 105 C failed
  at 3.800, 3.825, 3.900, 3.925, 3.950 and 4.000 GHz (the divider_speed row's 3.9 GHz among them);
  through four (three inv_1, an inv_2): slow, 105 C failed from 3.6 to 4.05 GHz (fb pulsing twice a
  cycle).
- Open: signoff/pending (div_retiming_window). A fix has to place both decision points (cell 0's flop B
  on m1, the retiming flop on m0) outside the VCO's range at every corner and temperature, or make m0
  change only at clk's edges; the divider_speed row's bench steps 3.9, 4.5, 5.1 and 5.7 GHz and does
  not look between them.
