* vco: the UVULA-TICK LC VCO, the SPICE level above its five leaf cells.
*
* Topology: an NMOS cross-coupled pair (vco_core, 2 x 60 um / 0.13 um) with a tail that regulates
* the tank's swing (vco_core: 48 copies of the bias cell's diode device on vbtail under a control device
* driven by an OTA that compares a peak detector on the tank, less a rhigh drop, with a replica
* follower at vdd; 0.24 to 0.34 V a side over the corners), on a tank made of:
*   coil          centre-tapped spiral, 1.5 nH differential pi model, Q = coil_q at 3.6 GHz at the corner's
*                 own temperature, falling as it warms (aluminium's 3.53e-3 /K on its series resistance);
*                 centre tap to vdd (the tank's common mode), substrate to vss
*   varactor      sg13_lv_nmos rfmode=1 inversion-mode pair, drain/source on vtune:
*                 higher vtune = less capacitance = higher frequency (about 100 MHz/V at 0.6 V)
*   cbank_coarse  5-bit binary switched cap_cmim bank, higher band code = higher frequency
*                 (code 0 lowest band, 31 highest), steps under 0.5%, and the fixed tank cap_cmim
*   cbank_fine    4-bit binary switched cap_cmim bank, higher fine code = higher frequency,
*                 unit about 0.04%, middle code 8
* Sizes: the 0.5% coarse step fixes the bank unit against the least tank capacitance, so the
* 1.5 nH coil (top of its range) needs the least fixed capacitance and gives the most swing.
* The outputs swing about vdd; an NMOS-only core with its tank at vdd takes its drains, the varactor's
* gates and the detector's gates to vdd plus the single-side swing against vss, and an off bank switch's
* plates to vdd plus about 0.7 of it against its 0 V gate. The kit's model cards for the thin-oxide
* devices set SOA limits of 1.6 V on each of VGS, VGD, VGB, VDS, VDB and VSB (the SWSOA parameters
* VGS_MAX ... VSB_MAX of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp), which at the fast corner's 1.26 V
* leave the swing under 0.34 V: vco_core's regulator holds it at 0.24 to 0.34 V over every corner,
* temperature, band, fine code and vtune. Worst over the cycle (stress mode of benches/vco.py: tail from
* the bias cell, bands 31, 16 and 0, fine codes 15 and 0, vtune 0.1, 0.3, 0.6, 0.9 and 1.1 V, each
* window's settled part; `python3 benches/vco.py --stress --corner C --temp T --dir DIR` at commit
* fcd7f76, every corner at -40 and 105 C and typical at 27 C; transistors (schematic)): the pair's
* drains, the varactor's and the detector's gates 1.562 V against vss (fast, 105 C, band 31, fine 15,
* vtune 0.9 V); an off coarse-bank switch 1.504 V (drain or source to bulk; 1.495 V gate to drain), an
* off fine-bank switch 1.425 V, the varactor's gate 1.443 V above vtune 0.1 V (fast, -40 C), the banks'
* inverters 1.283 V, the regulator's other devices under 0.91 V: every transistor at least 38 mV under
* the 1.6 V limits. The MIMs at most 1.55 V against their 15 V breakdown (SG13G2 Process Specification,
* Section 2.12). Single-side swing on bands 31 / 0 there: fast -40 C 0.285-0.295 / 0.283-0.291 V,
* fast 105 C 0.282-0.306 / 0.275-0.294 V, slow -40 C 0.281-0.309 / 0.277-0.298 V, slow 105 C
* 0.264-0.297 / 0.255-0.277 V, typical -40, 27 and 105 C 0.319-0.337, 0.238-0.261 and 0.280-0.314 V.
* Each cell's text gives its own devices' figures; notes/vco-device-voltage.md has the history.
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
