* vco: the UVULA-TICK LC VCO, the SPICE level above its five leaf cells.
*
* Topology: an NMOS cross-coupled pair (vco_core, 2 x 60 um / 0.13 um) with an NMOS tail of
* 40 copies of the bias cell's 100 uA diode device (vbtail), 4 mA, on a tank made of:
*   coil          centre-tapped spiral, 1.5 nH differential pi model, Q = coil_q at 3.6 GHz;
*                 centre tap to vdd (the tank's common mode), substrate to vss
*   varactor      sg13_lv_nmos rfmode=1 inversion-mode pair, drain/source on vtune:
*                 higher vtune = less capacitance = higher frequency (about 100 MHz/V at 0.6 V)
*   cbank_coarse  5-bit binary switched cap_cmim bank, higher band code = higher frequency
*                 (code 0 lowest band, 31 highest), steps under 0.5%, and the fixed tank cap_cmim
*   cbank_fine    4-bit binary switched cap_cmim bank, higher fine code = higher frequency,
*                 unit about 0.04%, middle code 8
* Sizes: the 0.5% coarse step fixes the bank unit against the least tank capacitance, so the
* 1.5 nH coil (top of its range) needs the least fixed capacitance and gives the most swing
* (about 0.75 to 0.9 V differential peak from 4 mA). The outputs swing about vdd; an NMOS-only
* core with its tank at vdd takes its drains to vdd plus the single-ended swing: about vdd + 0.45 V
* at typical, up to 1.97 V (vdd + 0.71 V) at ff, 1.26 V, 105 C on band 31 (design runs of this VCO
* with the bias cell's tail). Each cell's text gives its devices' worst voltages against the kit's
* 1.65 V for the thin oxide (SG13G2 Process Specification, Section 2.1): the pair and the varactor
* stay under it; an off coarse-bank switch does not at the fast corner hot (cbank_coarse).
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
