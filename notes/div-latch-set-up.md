# div: the first C2MOS ratio latch closed too early (set-up longer than the kit latch's)

- Seen: design runs of the div bench's deck with its ratio source replaced by a toggle flop (code 4 <-> 11,
  every bit changing each cycle, through the same kit buffers, a set delay after fb's rise), at ss, 1.14 V,
  -40 C, 3.9 GHz, N = 20 cycles (transistors, schematic). The kit sg13g2_dlhq_1 register took a change that
  reached its D pins 3544 ps after fb's rise (40 ps before m3's rise) and missed one at 3578 ps; the first
  C2MOS latch (data and clocked devices PMOS 1 um, NMOS 0.6 um, output inverter 2/1 um; clocked PMOS on m3,
  clocked NMOS on m3 through one kit inverter) took 3459 ps (141 ps before m3's rise) and missed 3467 ps:
  about 90 ps of the ratio's window lost. The edited decks are not kept in the repository; the runs were
  made on the tree of commit 6166b79, where this note was written, its former and first netlists of
  spice/div.spice's register.
- Cause: the kit latch closes about three inverter delays after m3 rises (the register's gate inverter and
  the cell's own two gate inverters), the first C2MOS latch at m3 itself (its clocked PMOS), and its 1 um
  PMOS pair had to pull the storage node up through the output inverter's 3 um of gate: the falling bit
  (bit 2, storage node rising) was the late one, and at the boundary the bits split (N = 31, 16 seen).
- Second sizing: data and clocked PMOS 2 um, NMOS 1 um, output inverter 1/0.5 um (a smaller load on the
  storage node), clocked PMOS on m3 through two kit inverters, clocked NMOS through one: 3546 ps (39 ps
  before m3's rise), still 12 ps short of the kit latch; the rising bits (storage node falling through the
  NMOS half, which now closed first) were the late ones (the same deck, on the same tree).
- Fix: a third kit inverter; the clocked PMOS on m3 two inverters later (rc2), the clocked NMOS three
  (rc3). ss, -40 C: 3633 ps (49 ps after m3's rise), 75 ps later than the kit latch; ff, 1.26 V, 105 C:
  3568 ps (the same deck on the register of commit 6166b79). Two transistors more than the second
  sizing; the register is 30 transistors against the kit's 74.
