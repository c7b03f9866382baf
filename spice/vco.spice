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
*   cbank_fine    5-bit binary switched cap_cmim bank, higher fine code = higher frequency,
*                 unit about 0.03 to 0.05%, middle code 16 (15 units above it, 16 below)
* Sizes: the 0.5% coarse step fixes the bank unit against the least tank capacitance, so the
* 1.5 nH coil (top of its range) needs the least fixed capacitance and gives the most swing.
* The outputs swing about vdd; an NMOS-only core with its tank at vdd takes its drains to vdd plus the
* single-side amplitude, which follows the tail's current from the bias cell (band 31: 0.30 V at slow,
* -40 C to 0.72 V at fast, 105 C). Worst over the cycle (stress mode of benches/vco.py: tail from the
* bias cell, bands 31, 16 and 0, fine codes 15 and 0, vtune 0.1 to 1.1 V, every corner at -40 and 105 C
* and typical at 27 C; `python3 benches/vco.py --stress --corner C --temp T --dir DIR` at commit
* 6d6a885; transistors (schematic)): drains and the varactor's gates up to 1.977 V against vss (vdd +
* 0.72 V, fast, 105 C, band 31); an off coarse-bank switch 1.770 V drain to bulk and 1.759 V gate-drain
* there; the varactor 1.788 V from gate to vtune at vtune 0.1 V; an off fine-bank switch 1.625 V; the
* bank inverters 1.32 V. Rerun on the 5-bit fine bank (fine codes 31 and 0) at the same seven points: each
* of these figures within 4 mV (drains 1.974 V, coarse switch 1.768 and 1.757 V, varactor 1.786 V, fine
* switch 1.624 V at fast, 105 C; the slow corner 1.582 V; inverters 1.32 V at fast, -40 C).
* The kit's model cards set an SOA limit of 1.6 V on each of VGS, VGD, VGB, VDS,
* VDB and VSB (VGS_MAX ... VSB_MAX of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp): the pair, the varactor
* and the coarse bank are BEYOND it at the fast corner and at typical, 105 C (the pair and varactor to
* bulk at every typical temperature too), the fine bank at fast, 105 C; the slow corner is within it
* (1.581 V). The MIMs at most 1.96 V against their 15 V breakdown (SG13G2 Process Specification, Section
* 2.12). Each cell's text gives its own devices' figures; notes/vco-device-voltage.md has the cause and
* three fixes tried and not kept.
* Wire loads (kit parasitic corner parameter): 15 fF on each tank net, the strap of about
* 300 um of wide top metal that joins coil, pair, varactor and both banks; 3 fF on vtune.
.subckt vco outp outn vtune band[4] band[3] band[2] band[1] band[0] fine[4] fine[3] fine[2] fine[1] fine[0] vbtail vdd vss
xcoil outp outn vdd vss coil
xcore outp outn vbtail vdd vss vco_core
xvar outp outn vtune vss varactor
xcoarse outp outn band[4] band[3] band[2] band[1] band[0] vdd vss cbank_coarse
xfine outp outn fine[4] fine[3] fine[2] fine[1] fine[0] vdd vss cbank_fine
cwp outp vss {15f*cap_cpara}
cwn outn vss {15f*cap_cpara}
cwt vtune vss {3f*cap_cpara}
.ends vco
