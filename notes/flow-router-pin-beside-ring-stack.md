# flow: one Metal3 spacing violation at clk_fb's pin held the detailed router for 20 iterations

- Seen: in the first whole run of the flow (uvula_ctrl, flow/config.mk with the platform's pin
  placement), the detailed router was down to one violation after its 4th iteration (a Metal3
  spacing between VDD and clk_fb at (383.6, 83.26)-(383.9, 83.48) um, at the die's east edge) and
  kept it until its 24th; it ended with 0 violations and 0 antenna violations, 822 s of detailed
  routing in a flow of 1059 s on one core.
- Cause: the I/O placer put clk_fb on Metal3 at the east edge, y = 83.58 um, 0.42 um above a
  standard-cell row boundary (83.16 um), where the Metal1 follow-pin rail is joined to the TopMetal1
  ring by a via stack whose Metal3 landing sits beside the pin's wire.
- Tried: pins on the north and south edges only (PLACE_PINS_ARGS = -exclude left:* -exclude
  right:*), away from the rails' via stacks. The router then cleared every violation by its 5th
  iteration, but started from more (1159 against 831, the pins crowded on two edges), and the flow
  took the same time (1066 s, 833 s of detailed routing), with the same figures within 0.03 ns of
  slack. Not kept: the flow is deterministic on one thread, and the stock pin placement's run is
  the one measured; if a later change leaves the router with that violation, the pin exclusion is
  the fix to take.
