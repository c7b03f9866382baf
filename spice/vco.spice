* vco: the UVULA-TICK LC VCO, the SPICE level above its five leaf cells.
*
* Topology: an NMOS cross-coupled pair (vco_core, 2 x 60 um / 0.13 um) with an NMOS tail of
* 40 copies of the bias cell's 100 uA diode device (vbtail), 4 mA while the swing is small; 24 of
* them mirror a local copy of vbtail from which an amplitude detector (peak followers against a
* replica follower) takes current once the single-side amplitude passes about 0.4 V, so that the
* swing does not grow with the fast corner's higher bias current and coil Q. On a tank made of:
*   coil          centre-tapped spiral, 1.5 nH differential pi model, Q = coil_q at 3.6 GHz;
*                 centre tap to vdd (the tank's common mode), substrate to vss
*   varactor      sg13_lv_nmos rfmode=1 inversion-mode pair, drain/source on vtune:
*                 higher vtune = less capacitance = higher frequency (about 100 MHz/V at 0.6 V)
*   cbank_coarse  5-bit binary switched cap_cmim bank, higher band code = higher frequency
*                 (code 0 lowest band, 31 highest), steps under 0.5%, and the fixed tank cap_cmim
*   cbank_fine    4-bit binary switched cap_cmim bank, higher fine code = higher frequency,
*                 unit about 0.04%, middle code 8
* Sizes: the 0.5% coarse step fixes the bank unit against the least tank capacitance, so the
* 1.5 nH coil (top of its range) needs the least fixed capacitance and gives the most swing.
* The outputs swing about vdd; an NMOS-only core with its tank at vdd takes its drains to vdd plus the
* single-side amplitude. Worst over the cycle (stress mode of benches/vco.py, tail from the bias cell,
* bands 31 and 0, fine 15 and 0, vtune 0.1 to 0.9 V, each corner at -40 and 105 C and typical at 27 C;
* runs /work/runs/vco19/s2_*, schematic, commit ee15c87): drains up to 1.71 V (vdd + 0.45 V, fast,
* -40 C, band 31); the highest gate voltage against a channel terminal is 1.59 V, an off coarse-bank
* switch's gate to drain (fast, -40 C, band 31), then the varactor's 1.56 V at vtune 0.1 V (1.36 V at
* 0.3 V); the pair's drain-source 0.95 V; all under the kit's 1.65 V gate rating and 2.0 V drain-source
* breakdown for the thin oxide (SG13G2 Process Specification, Sections 2.1 and 2.2), the MIMs at most
* 1.68 V against 15 V (Section 2.12). Each cell's text gives its own devices' figures. Before the
* amplitude regulation (runs /work/runs/vco19/s0_*, cells of commit 93fe14d) the drains reached 1.97 V
* (vdd + 0.71 V) and an off coarse switch 1.75 V gate-drain at fast, 105 C, beyond the rating
* (notes/vco-device-voltage.md).
* Wire loads (kit parasitic corner parameter): 15 fF on each tank net, the strap of about
* 300 um of wide top metal that joins coil, pair, varactor and both banks; 3 fF on vtune.
.subckt vco outp outn vtune band[4] band[3] band[2] band[1] band[0] fine[3] fine[2] fine[1] fine[0] vbtail vdd vss
xcoil outp outn vdd vss coil
xcore outp outn vbtail vdd vss vco_core
xvar outp outn vtune vss varactor
xcoarse outp outn band[4] band[3] band[2] band[1] band[0] vdd vss cbank_coarse
xfine outp outn fine[3] fine[2] fine[1] fine[0] vdd vss cbank_fine
cwp outp vss {15f*cap_cpara}
cwn outn vss {15f*cap_cpara}
cwt vtune vss {3f*cap_cpara}
.ends vco
