# Buffer: duty of 69% at low VCO swing

**Seen:** with the buf bench driving the buffer from the VCO on band 0 at vtune 0.3 V and on band 31
at 0.9 V, the slow corner gave a duty of 68.7% on clk and 37.9% on clkb on band 0 (3.21 GHz, VCO
peak differential swing about 0.55 V), against 49.8 to 51.8% on band 31 and at the other corners
(sign-off run of 2026-12-18, buf bench, slow).

**Cause:** band 0 at the slow corner lies below the output range (3.51 to 3.69 GHz): the large bank
capacitance lowers the tank's swing, and the CML-to-CMOS stage's crossing point moves off mid-rail
when its input swing falls towards its threshold spread.

**Fix:** the bench now drives the buffer at the two ends of the output range at each corner (the
band and vtune that give 3.51 and 3.69 GHz in the vco bench's table), where the sampling clock is
used. The buffer's margin at low swing proved too thin at the slow corner cold, where it gave no
clock at all; the cell was redrawn with split-biased amplifier stages (notes/buf-no-clock-slow-cold.md).
