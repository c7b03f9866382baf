# Pump layout: CKND (cap_cmim 1.35u x 1.35u) can't be drawn; it becomes 2u x 2u

**Seen:** xschem/cp.sch gave CKND (dn to vss, one of the capacitors that even out the detector's four
lines) as a cap_cmim of 1.35u x 1.35u. The kit's Magic generator clamps w and l under 2 um up to 2 um
without a word, and a 1.35 um MIM drawn with its minimum overridden fails the kit's KLayout deck (MIM.h);
so the layout could not hold the schematic's device, and lvs would compare a 2 um MIM against 1.35 um.

**Cause:** 2 um is the kit's smallest MIM side. CKND was sized to keep dn's load equal to the other
lines' as CKN grew, which took it under that minimum.

**Fix:** CKND is the smallest drawable cap_cmim, 2u x 2u (the one attribute changed on its line in
xschem/cp.sch; the reason is in the cell's text). By the generator's figures (1.5 fF/um2, 0.19 fF/um)
that is about 7.5 fF against 3.8 fF: dn carries about 3.7 fF more than upb, a fraction of the lines'
gate loads (MDXD alone is 32u of gate). The kick balance was checked again on the pump bench's static
phase error (benches/pump.py, icp 3, ten mismatch samples, seeds 1 to 10, worst of vtlo, vmid, vthi),
with CKND 2u and the cell's wire load CWOUT deleted (transistors, schematic):
slow -23.93 to +18.07 ps (worst sample 9), fast -12.46 to +8.25 ps (worst sample 9), against the row's
30 ps; every sample ran (`signoff sim signoff/pll.toml pump --corner CORNER` on the tree of commit
8f21e85, 648 and 861 s on one core). Before (CKND 1.35u and the 5 fF
CWOUT, cp.sch's text): slow -25.23 to +17.01 ps, fast -12.88 to +7.92 ps, worst sample 9 each. The
balance holds: the spread moves by under 1.2 ps at either end. pump_dc is a DC bench and does not see
the capacitor.
